# Demodulator: reference captured before the front end settled

## Failure
In the whole-IP bench (tt, -10.7 dBm, rail ramped to 1.5 V in 0.5 us) DOUT stayed low from the
first microsecond. With the release delay lengthened, DOUT fell on the pulse but rose only at the end
of the run.

## Cause
POR_N rises about 0.46 us into the ramp. The bias from ibias overshoots at start-up, so the
first release delay (set from IB) lasted only 0.26 us, and ENV kept falling by about 0.15 V while the
bias and the rectifier batteries settled. With the delay at about 2.3 us ENV still drifted 25 mV
down after the release, which left 8 mV of the 40 mV offset.

## Fix
The release delay runs from a 4 nA mirror on 10 fF (about 2.3 us after POR_N at tt), and the offset
follower runs at 6.7 times the envelope follower's current density (about 60 mV at 27 C) to cover
the remaining drift. The bench pulse starts at 3.6 us. This is the robustness measure for the
battery-charge drop: the reference stays in reset until the bias and batteries have settled, and
the larger offset covers what remains. A drop larger than the offset after the release still fails.
