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

## Re-assert at fs, 1.2 V
At the crossed corner fs, 27 C, 1.2 V the reset re-asserted at 0.746 V on the 10 us ramp (0.755 V
with the single-device stack, 0.753 V on the 1 ms ramp). The detector had
not tripped (LO was still within 15 mV of the rail): the latch itself lost its state. With the
pMOS fast and the nMOS slow, the leakage of MOP1 and MOP3 into QB outgrew the regular-Vt pull-down
MON1 and MON3 below about 0.85 V, and QB drifted up until the NOR pulled POR_N low. MON1 and MON3
are now low-Vt devices of the same size. That put the fs re-assert at 0.694 V on the 10 us ramp and 0.695 V on
the 1 ms ramp (0.734 V with MON1 alone, 1 ms). The reset still passes through MOP1 once LO falls, since MON1 is then off.

The table below gives v_reassert_v in the por bench (1 ms up, 200 us down) after this change and
the single-device stack of the stack-node note.

| corner | v_reassert_v |
|---|---|
| tt, 27 C | 0.653 V |
| ss, 0 C | 0.558 V |
| ff, 70 C | 0.657 V |

The 200 us fall is sampled every 2 us, so these figures move in steps of 15 mV. In 30 fixed-seed
samples the re-assert reached 0.683 V at tt and 0.675 V at ff, 70 C on the 1 ms ramp, and 0.695 V at
tt on the 10 us ramp. The margin under 0.7 V at fs (6 mV) is the smallest left.
