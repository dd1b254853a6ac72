# hcomp: hysteresis lost to load mismatch

## Failure
The first comparator took its hysteresis from low-Vt pMOS loads of W 2 um, L 1 um, a diode and a cross
device of 1.2 times its width on each side. On the trip bench (1.2 V rail, common mode 0.45 V, ramp
of 0.08 mV/us) it had only 0.49 mV of hysteresis at tt, 1.0 mV at ss, 0 C and 0.09 mV at ff, 70 C. In
30 fixed-seed samples at tt the width ran from 0.06 to 12.1 mV, and 16 samples were under 1 mV.

## Cause
The width depends on the ratio of cross to diode current on each side. The kit's low-Vt pMOS has a
threshold mismatch coefficient of 13.9 mV um, about 2.4 times that of the standard-Vt pMOS and 4 times
that of the standard nMOS, so a 2 um2 load pair moves that ratio by about 27% for one sigma. A ratio of
1.2 leaves no room for that. A larger ratio gives a latch whose latched side swings by a whole
gate-source voltage, and the delay grows with that swing and with the load area.

## Attempts
Each attempt was run on the trip bench at 1.2 V and a 0.45 V common mode, tt. The delay is from a
10 ns input step to 20 mV past the trip point, rise and fall of OUT.

| # | change | hysteresis | delay | note |
|---|---|---|---|---|
| 0 | first cut | 0.49 mV | 239 / 263 ns | 16 of 30 samples under 1 mV |
| 1 | cross device W 4 um (ratio 2) | 16.2 mV | 266 / 285 ns | 30 samples 1.8 to 29.7 mV |
| 2 | loads W 4 um L 1 um, cross W 7 um | 7.7 mV | 378 / 413 ns | |
| 3 | loads W 3 um L 2 um, cross W 5.4 um | 9.4 mV | 564 / 609 ns | |
| 4 | standard-Vt pMOS loads W 2 um L 1 um, cross W 3.5 um | 14.2 mV | 651 / 666 ns | 30 samples 5.4 to 21.6 mV |
| 5 | low-Vt pMOS input pair, standard nMOS loads and cross pair | 18 to 48 mV | 345 to 912 ns | |
| 6 | diode loads only, hysteresis from a current steered by OUT | 6 to 10 mV | 71 to 153 / 108 to 226 ns | offset sigma 9 to 21 mV with the small loads and mirrors that gave that speed |

Attempts 1 to 5 follow the fix first planned for this finding (larger loads, a cross ratio of 1.5 to
2). Each one that kept its hysteresis in every sample was slower than the first cut, because the
latched side has to swing back through a whole gate-source voltage at a few tens of nanoamperes.

## Fix
The first cut's input pair, loads, output mirrors and inverter are kept, and the hysteresis now comes
from attempt 6's steered current. MHA and MHB copy 0.17 of the 20 nA tail reference (3.4 nA each), and
MSA or MSB adds that current to the side that OUT says is winning. The other side must then exceed it
by the input pair's gm times the trip voltage, so the width is set by a current ratio and the input gm,
and load mismatch only moves both trip points together. The cross pair is cut to 0.8 of the diode:
below 1 it adds gain without a latch of its own, and a smaller ratio was faster (with a 140 nA
tail, 1.0 gave 240 / 261 ns and 0.9 gave 229 / 252 ns; 0.8 with 138 nA gives 224 / 246 ns). The tail was trimmed from 150 to 138 nA to pay for the
steered copy. The table below compares the first cut with the fix at a 0.45 V common mode.

| corner, rail | hysteresis before / after | delay before | delay after | current before / after |
|---|---|---|---|---|
| tt, 1.2 V | 0.49 / 8.6 mV | 239 / 263 ns | 224 / 246 ns | 197.7 / 194.5 nA |
| tt, 1.5 V | 0.57 / 8.6 mV | 226 / 247 ns | 212 / 228 ns | 215.3 / 212.1 nA |
| ss, 0 C, 1.2 V | 1.00 / 7.9 mV | 298 / 311 ns | 272 / 283 ns | 202.1 / 199.8 nA |
| ff, 70 C, 1.2 V | 0.09 / 10.3 mV | 179 / 212 ns | 172 / 204 ns | 376.1 / 374.3 nA |
| ff, 70 C, 1.8 V | 0.09 / 10.3 mV | 171 / 194 ns | 166 / 181 ns | 482.1 / 480.6 nA |

In 30 samples on a 1.2 V rail the hysteresis now runs from 7.1 to 14.8 mV at tt, 6.3 to 14.3 mV at
ss, 0 C and 8.4 to 13.8 mV at ff, 70 C. The rising trip point has a sigma of 7.0 mV at tt, against
6.2 mV in the first cut.

The demod bench at ss, 0 C, -3 dBm (the worst fall delay of the first cut, 0.41 us) gives 0.408 us
fall, 0.262 us rise and no bit error with these cells. The mismatch samples of demod were not run.

## Open
Below about 0.45 V of common mode the tail leaves saturation at ss, 0 C, 1.2 V (15 mV of hysteresis and
0.47 us of delay at 0.4 V, 48 mV and 1.1 us at 0.35 V), because the steered current stays while the tail
current falls. The first cut was starved there too (4.8 us of delay at 0.3 V, ss, 0 C). envdet keeps its
output at 0.32 to 0.43 V with the carrier off and higher with it on, so the trip rows are held at 0.45
and 0.6 V.

## Later change
The tail and the steered copies were scaled by 1.5 together (MT 207 nA, MHA and MHB 5.0 nA), so the
hysteresis and both trip points stay where they were and the comparator answers sooner at small
overdrive (the note on the rise delay under mismatch). On the trip bench at tt (`signoff sim`, 1.5 V
rail unless stated) the delay at 20 mV of overdrive is 156 / 168 ns at a 0.45 V common mode and 144 /
154 ns at 0.6 V, the trip points are 3.7 / -4.4 mV and 3.3 / -4.0 mV, and the comparator draws 292 and
311 nA. In 30 samples on a 1.2 V rail the hysteresis runs from 6.4 to 13.6 mV, and the rising trip
point has a sigma of 6.9 mV.
