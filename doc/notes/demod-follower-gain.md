# Demodulator: envelope step too small for the offset

## Failure
At -10.7 dBm (0.32 V RF peak on the bench stand-in) ENV rose only 0.10 V above its no-carrier
level, so the 80% step was about 0.08 V and the 45 mV offset exceeded a third of it.

## Cause
Body effect gave the followers a gain of about 0.75, and the follower gate capacitance left a
coupling ratio of 0.69.

## Fix
The followers and their replica sit in their own p-well with the body on the source, the envelope
follower is shorter (W 4 um, L 0.5 um) and the coupling capacitor is 80 fF. The coupling ratio is now
0.82 and the step 0.16 V on the same stand-in; the RF load stays under 20 fF.
