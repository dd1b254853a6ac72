# Power-on reset: release spread from detector mismatch

## Failure
With the release detector built from arrays of eight W 0.42 um devices (stack MPA and MNA, copy MNM,
full-slope branch MPB, clamp MPC), 30 fixed-seed samples on the por bench gave a release sigma of
6.4 mV (10 us ramp) and 14.2 mV (1 ms ramp) at tt, 6.9 and 8.7 mV at ss, 0 C, and 11.5 and 18.7 mV at
ff, 70 C. Ten of the 180 samples fell outside 0.8 to 1.15 V, the lowest at 0.786 V (ff, 70 C, 1 ms).

## Cause
The stack current grows at half the slope of the full-slope branch, so a threshold error in MPA, MNA or
MNM moves the crossing by about twice that error. Each of those three arrays is 1.68 um2 (about 4.5 mV
of threshold sigma for the pMOS, 4.2 mV for the low-Vt nMOS), which gives about 15 mV of release sigma.

## Attempts
| # | change | result |
|---|---|---|
| 1 | MPA, MNA, MNM as single devices W 6.72 um, L 1 um (twice W and L of each finger) | 1 ms release fell from 0.822 to 0.692 V at tt and 0.639 V at ff, 70 C: the longer channel moves the thresholds |
| 2 | as 1, MPB at L 12 um to bring the 1 ms release back | 1.197 to 1.200 V on the 10 us ramp at ss, 0 C and tt, 0.640 V at ff, 70 C on 1 ms: dropped |
| 3 | every detector array from 8 to 16 fingers, same W and L | release levels within 2 mV of before at every corner and ramp |

## Fix
Attempt 3 is the schematic. Because every finger keeps its size, the thresholds, the size ratio and the
ratio of current to capacitance stay as they were, and only the area of each array doubles. The block
draws more while the reset is held: 1.10 against 1.02 uA at 1.0 V, 2.09 against 1.61 uA at 1.2 V and 36
against 26 uA at 1.8 V (tt, averaged 0.2 to 0.5 us after a rail step). POR_N still switches the detector
off at release, so the current once released is unchanged. On the startup bench at ss, 0 C (whole front
end, -10.7 dBm, 2 pF) the rail now reaches 1.0 V at 1.971 us against 1.957 us with the former cells,
inside the 2.0 us row. The 30-sample run at tt now gives 4.7 mV (10 us) and 9.9 mV (1 ms) of sigma, all
samples from 0.801 to 1.094 V. Three sigma of the 1 ms ramp (30 mV) is still more than the 22 mV between
the nominal release at tt and 0.8 V, so the plan's three-sigma margin is not met at that point. A larger
array would cost more held current, and a higher static threshold would cost the 10 us ramp at ss, 0 C,
which releases 19 mV under 1.15 V.
