# Demodulator: follower bias pulled down at the release of the reference

## Failure
With a strong carrier (0.6 V peak at the RF pin, stand-alone, tt) VB fell from 0.78 V to 0.61 V
within 0.5 us of the release of the reference, and ENV with it, so the comparator flipped with the
carrier on. VB took about 3 us to recover. At 0.43 V peak nothing moved.

## Cause
Found by elimination in stand-alone runs: the step disappears when the pMOS of the bypass
transmission gate is removed, and also when its n-well is tied to REF instead of VDD. The path by
which the switch, turning off with both sides near 0.7 V, disturbs the high-impedance gate bias was
not traced further.

## Fix
The bypass pMOS (4 um by 0.35 um) sits in its own n-well tied to REF. The step at release is now
below 25 mV at the same carrier. The well adds its junction capacitance to the 1 pF reference.
