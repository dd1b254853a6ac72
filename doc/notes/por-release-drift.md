# Power-on reset: release outside the window

## Failure
The first cut released on one high-Vt pMOS threshold with no PTAT term. In the por bench (half-rail
crossing of POR_N after the rail passes 0.2 V) it released at 0.692 V at ff, 70 C on the 1 ms ramp,
under the 0.8 V limit, and the 10 us and 1 ms ramps differed by 0.27 V at every corner.

## Cause
One threshold drifts about -2.5 mV/K and follows the process corner, and the hold came from the same
exponential current, so the delay and the release level moved together.

## Fix
The release detector compares a pMOS-nMOS diode stack, mirrored 1:1, with a single high-Vt pMOS whose
gate is at VSS. In weak inversion the stack grows at half the slope of the single device, so they cross
at about 2 Vt(hvt) - Vt(n) - Vt(p) plus a PTAT term set by their size ratio. Corners move the three
thresholds together and largely cancel. The hold is a separate RC (0.69 MOhm high-resistance poly into
a 1.5 pF pMOS accumulation capacitor) read by a Schmitt trigger. The table below gives the release level
in the por bench after this pass.

| corner | 10 us ramp | 1 ms ramp |
|---|---|---|
| tt, 27 C | 1.086 V | 0.822 V |
| ss, 0 C | 1.132 V | 0.842 V |
| ff, 70 C | 1.023 V | 0.825 V |

On a 10 ms ramp (scratch deck, 30 fF on POR_N) the release is 0.810 V at tt, 0.813 V at ss, 0 C and
0.819 V at ff, 70 C, which is the static threshold. It moves -0.14 mV/K at tt (0.815 V at 0 C,
0.805 V at 70 C) and -0.4 mV/K on the 1 ms ramp. The nominal release, the mean of the two ramps at tt,
is 0.95 V.

The hold after the threshold is at least 1.2 us on the 1 ms ramp (ff, 70 C, the shortest). From a rail
step it is 0.80 us at ff, 70 C (see the start-up note). While the reset is held the release detector
draws 9 nA at 0.82 V and 0.55 uA at 1.2 V (tt), and POR_N switches it off. Once released the block
draws 26 nA at 1.2 V, tt. The iq bench reads 69 nA because its window still holds the settling of the
re-assert detector.

## Attempts on the 10 us ramp
The 10 us ramp at ss, 0 C was the binding case. It adds the detector's lag (about 0.1 V at ss, 0 C,
where the trip current is near 0.1 nA) and the hold (at least 1 us at 0.12 V/us) to the threshold.
Each attempt below is listed with the release at ss, 0 C on the 10 us ramp.

| attempt | change | ss, 10 us |
|---|---|---|
| 1 | MIM hold capacitor to VSS, low-Vt Schmitt at 0.67 of the rail | 1.200 V (released at the top of the ramp) |
| 2 | hold capacitor to VDD, so the rail pulls D up on fast ramps | 1.166 V, but a 0.5 us ramp then held only 0.2 us and it was dropped |
| 3 | pMOS current source instead of the resistor | holds of 30 to 170 us on the 1 ms ramp, dropped |
| 4 | nMOS inversion capacitor | 1 ms hold of 0.1 us at ss, dropped |
| 5 | pMOS accumulation capacitor to VSS, Schmitt near half the rail, set gated by an empty D | 1.152 V, 1.160 V with junction areas |
| 6 | as 5 with the full-slope branch at L 3.4 um and the resistor at 760 um | 1.132 V |

Attempt 6 is the design. The margins left are 18 mV at ss, 0 C on the 10 us ramp and 22 mV at tt on the
1 ms ramp. The static threshold is 10 mV above the 0.8 V limit at tt, so a ramp much slower than 1 ms
has little margin.
