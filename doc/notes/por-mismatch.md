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
| 3 | every detector array from 8 to 16 fingers, same W and L | release levels within 2 mV of before; in 30 samples 2 fell to 0.797 V at ff, 70 C, 1 ms (sigma 13.6 mV) |
| 4 | as 3, MPB from L 3.4 to 3.7 um | every sample inside the window at every corner and ramp |

## Fix
Attempt 4 is the schematic. Because every finger keeps its size, the thresholds, the size ratio and the
ratio of current to capacitance stay as they were, and only the area of each array doubles. The longer
MPB raises every release by 8 to 13 mV, which moves the 1 ms ramp off 0.8 V. The table below gives the
release in 30 fixed-seed samples on the por bench.

| corner | 10 us ramp | sigma | 1 ms ramp | sigma |
|---|---|---|---|---|
| tt, 27 C | 1.082 to 1.101 V | 4.8 mV | 0.808 to 0.846 V | 10.7 mV |
| ss, 0 C | 1.125 to 1.147 V | 5.2 mV | not run | 6.6 mV (attempt 3) |
| ff, 70 C | not run | 8.6 mV (attempt 3) | 0.806 to 0.858 V | 14.0 mV |

The margins left are small: 2.9 mV under 1.15 V at ss, 0 C on the 10 us ramp and 5.6 mV over 0.8 V at
ff, 70 C on the 1 ms ramp, in the worst sample of 30. Three sigma of the spread does not fit inside the
window at those two points. A larger array would cost more held current, and the window leaves no room
to move the release either way.

The block draws more while the reset is held: 1.10 against 1.02 uA at 1.0 V, 2.09 against 1.61 uA at
1.2 V and 36 against 26 uA at 1.8 V (tt, averaged 0.2 to 0.5 us after a rail step, attempt 3). POR_N
still switches the detector off at release, and the iq bench reads 69.3 nA for the block against
68.7 nA before. On the startup bench at ss, 0 C (whole front end, -10.7 dBm, 2 pF) the rail reaches
1.0 V at 1.971 us against 1.957 us with the former cells (attempt 3), inside the 2.0 us row.

## Reverted
The doubled arrays draw about 0.48 uA more while the reset is held (2.09 against 1.61 uA at 1.2 V,
tt). On the whole IP that slowed the start-up at ss, 0 C from 1.981 to 2.005 us, over the 2.0 us of the
startup_time row (startup bench, `signoff sim`, schematic, with every other block as landed). The
arrays of 8 fingers are back, so the release keeps its first-cut mismatch: 4 of 60 samples fall
outside 0.8 to 1.15 V (worst 0.794 V, tt, 1 ms ramp). A larger array must come with less held
current.

## Larger stack nMOS at the same current
The copy MNM and the stack nMOS MNA carry most of the spread, MNM because its error scales the
copied current and so counts twice. Both are now single devices of W 6.72 um and L 1 um: the same
W/L as the array of eight, so the same current, and four times its area, so half its threshold
sigma. One device costs the simulator as much as the array did. The longer channel also moved
the 10 us release down by 26 mV at ss, 0 C and the 1 ms release up by 18 mV at tt, which closes the
gap between the ramps. MPB then went from L 3.4 to 3.9 um to centre both ramps in the window.

The table below gives the release in 30 fixed-seed samples on the por bench (`signoff sim`,
schematic) with these sizes.

| corner | 10 us ramp | sigma | 1 ms ramp | sigma |
|---|---|---|---|---|
| tt, 27 C | 1.077 to 1.106 V | 6.5 mV | 0.828 to 0.870 V | 10.6 mV |
| ss, 0 C | 1.113 to 1.132 V | 4.4 mV | 0.858 to 0.888 V | 7.7 mV |
| ff, 70 C | 1.023 to 1.059 V | 8.2 mV | 0.809 to 0.863 V | 13.6 mV |

Every sample is inside 0.8 to 1.15 V. The nominal margins are 26 mV under 1.15 V at ss, 0 C on the
10 us ramp (about six sigma) and 43 mV over 0.8 V at ff, 70 C on the 1 ms ramp (about three sigma).
While the reset is held the block draws 1.05 uA at 1.0 V, 1.74 uA at 1.2 V and 28.0 uA at 1.8 V
(tt, a rail step, averaged 0.2 to 0.5 us), against 1.04, 1.63 and 25.8 uA with the arrays of eight
on the same deck, so 0.11 uA more at 1.2 V instead of the 0.48 uA of the doubled arrays.
