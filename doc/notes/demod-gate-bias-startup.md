# Demodulator: slow start of the follower gate bias

## Failure
The follower gate is biased from the replica stack (VB) through the poly resistor RG, and the
coupling capacitor CC must charge to VB through it. With the stack fed by 20 nA, VB and the
no-carrier level of ENV took about 4 us to settle after the rail ramp (tt, 1.5 V), so REF was
captured on a moving ENV and left reset up to 0.3 V low.

## Cause
About 100 fF (CC, the follower gates and the RF filter capacitor) hang on VB, and 20 nA charges
that by 0.8 V in 4 us.

## Fix
While POR_N is low a 200 nA feed and a replica stack ten times wider are switched onto VB, so the
current density, and with it the level, is the same as in normal operation. VB now settles within
about 1 us of the rail at tt and ss 0 C. The wide stack adds its own gate capacitance, so the gain
is a factor of about 3, not 10.
