# Power-on reset: re-assert on a falling rail

## Failure
The first cut never re-asserted (v_reassert_v printed 0). Two later detectors failed as well. A
detector that compared a pMOS on-current with the off-current of a wide pMOS tripped near 0.6 V at tt,
but at ss, 0 C the off-current was about 0.01 pA per micrometre, so its output could not follow a rail
falling at 6 mV/us. With a low-Vt stack detector in place, POR_N still did not fall at ss, 0 C
(v_reassert_v 0) because the reset had to pass through the hold capacitor, and below 0.5 V the
regular-Vt logic could not empty 1.5 pF before the rail was gone.

## Cause
Off-currents spread by about four decades from ss, 0 C to ff, 70 C, and a node that has to fall faster
than the rail needs tens of picoamperes at the worst corner. Regular-Vt devices at 0.4 to 0.5 V and 0 C
carry nanoamperes at most.

## Fix
The re-assert detector is the release comparison built from low-Vt devices: a 2 x 20 um pMOS-nMOS
stack mirrored 1:1 against a regular pMOS in series with a high-Vt pMOS. It stays on and draws about
25 nA at 1.2 V, tt. It resets the latch through a low-Vt pMOS, and the output is a NOR of the latch and
the Schmitt trigger with low-Vt pull-downs, so POR_N falls as soon as the latch resets, without waiting
for the hold capacitor. The table below gives the rail at which POR_N falls in the por bench (1 ms up,
200 us down).

| corner | v_reassert_v |
|---|---|
| tt, 27 C | 0.638 V |
| ss, 0 C | 0.594 V |
| ff, 70 C | 0.621 V |

At tt the re-assert level moves about -1.6 mV/K (0.683 V at 0 C, 0.570 V at 70 C). An ff die at 0 C
would re-assert near 0.7 V, a combination that the sign-off corners do not cover.
