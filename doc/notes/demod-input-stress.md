# Demodulator: input follower over 1.95 V at +5 dBm

## Failure
The limit bench (whole IP at +5 dBm, 915 MHz, 200 kOhm, from all nodes at zero, `signoff sim`,
schematic) reads 2.11 V across drain and gate of the envelope detector's input follower XM1 at
ss_cold, with the rail clamped at 1.86 V. At ff_hot the same device is the worst pair at 1.80 V, with
the rail at 1.56 V. The POR's stack nodes, which read 5.98 to 11.4 V before, are gone from the list.

## Cause
XM1's gate follows the carrier through its coupling capacitor, and its drain sits on the rail. At
+5 dBm the RF peak at the input is about 1.07 V, so the gate swings about 0.25 V below VSS while the
drain stays at the clamped rail.

## Fix
M1 and M2 now draw from DF, the source of a 3.3 V native cascode MC whose gate VC follows the rail up
to the level of a two-diode thick-oxide clamp (the note on the cascode headroom). On a 1.95 V rail with
a 1.15 V carrier forced at the RF pin (stand-alone deck of ibias, por and demod), M1's drain-gate
pair reads 1.71 V at ss, 0 C (DF at most 1.60 V) and 1.72 V at ff, 70 C (DF at most 1.45 V), and M2's
1.62 and 1.67 V. On a 1.2 V rail VC follows the rail, so the demodulator keeps its headroom at ss, 0 C.
The same deck reads 2.02 to 2.03 V across drain and source of the release-delay mirror MPD, for a few
nanoseconds when POR_N rises: the reset and ready inverters kick DLY about 70 mV below VSS. The deck
releases the reset with the rail already at 1.95 V, which the POR does not do, and this was not mended.

The limit bench at ss_cold (`signoff sim`, schematic) now names the ring oscillator's XMF1N2 drain-gate
pair as the worst, at 2.165 V with the rail clamped at 1.862 V, so device_stress is still missed on a
device outside the demodulator. The bench prints only the worst pair, so M1's pair in that run is known
only to be lower.
