# Demodulator: fixed-drop cascode clipped the envelope on a 1.2 V rail

## Failure
The first fix for the input stress put a low-Vt nMOS (W 1 um, L 1 um, own well) with its gate on VDD
in the drains of M1 and M2. In the stand-alone deck (ibias, por and demod on a forced rail, the
carrier forced at the RF pin through 50 ohm) two things went wrong. With no capacitor on the new
drain node DF, DF rode up to 1.97 V on a 1.95 V rail at ff, 70 C, so nothing was gained. With 100 fF
on DF the stress was met, but at ss, 0 C on a 1.2 V rail with a 0.75 V carrier ENV stopped at
0.71 V instead of 0.98 V, the ENV to REF offset at CW fell to 6.6 mV and the deck counted two bit
errors. That run also had wider followers (the note on the follower width), but ENV's ceiling sat at
DF.

## Cause
The followers conduct only near the carrier peaks, so between peaks DF is an open node that the gate
swing of M1 couples upward. A cascode with its gate on the rail costs its own gate-source voltage
at every rail: 0.45 V at ff, 70 C and 0.55 V at ss, 0 C, where ENV needs almost the whole 1.2 V rail
with a strong carrier. The stress needs the drop only at the top of the rail range, and the
threshold spread moves the drop the wrong way (largest at ss, 0 C, smallest at ff, 70 C). With the
body on VSS instead of its own well the drop grew to 0.62 to 0.66 V at ff, 70 C.

## Fix
The cascode MC is a 3.3 V native nMOS, whose gate-source voltage is close to zero, and its gate VC
comes from VDD through a 20 nA mirror (MPC) and is clamped by two thick-oxide diodes (MK1, MK2, W 8 um,
L 1 um). Below the clamp VC follows the rail and DF sits within a few tens of millivolts of it, so
the detector keeps its headroom on a 1.2 V rail. Above it DF is held near 1.6 V. DF carries 100 fF
(CDF). The clamp draws its 20 nA only when the rail is above it, so the quiescent current at 1.2 V is
unchanged.

The clamp voltage alone, at 20 nA, was 1.56 V at ss, 0 C, 1.35 V at tt and 1.07 V at ff, 70 C. DF sits
above VC by the native device's negative gate-source voltage, which is largest at ff, 70 C.
