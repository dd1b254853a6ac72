# ring_osc: slow first clock period on a rising rail

## Failure
ibias and ring_osc were run on a rail that rises from 0 to 1.0 V in 1.5 us and then on at the same slope
to the corner's vdd, all nodes at zero, with 2 pF on the rail and the ring bench's loads. At ss, 0 C the
first whole CLK period (three alternating crossings of CLK/VDD through 10% and 90%) ended at 1.62 us
with the faster-settling reference, against 1.59 us with the first-cut one, which overshoots harder.

## Cause
While the rail rises unbiased, the five ring nodes follow it through equal capacitive dividers and sit
together at about half the rail. That is the ring's balanced operating point. Once IB flows, the
oscillation has to grow out of it, which took about 0.2 us at ss, 0 C. The starved clock-buffer stages
float as well, so CLK rested at 13 to 15% of the rail, neither low nor high, until the ring ran.

## Fix
Two minimum MOS capacitors tilt the ring while it is unbiased: MC0 couples a0 to VDD and MC1 holds a1 to
VSS. The ring then starts at full swing as soon as IB flows. MNB3 is made long (L 1 um), so b3 sits high
and CLK rests at VSS before the ring runs. The reference's kick device is lvt, so the bias arrives at a
lower rail (see the ibias start-up note). The capacitors slow the ring by about 10% (2.51 MHz at 1.2 V, tt).

The table below gives the end of the first whole CLK period on that rail.

| schematic | tt 27 C | ss 0 C | ff 70 C |
|---|---|---|---|
| first cut | 1.35 us | 1.59 us | 1.05 us |
| new reference, first-cut ring | 1.31 us | 1.62 us | 1.08 us |
| new reference and ring | 1.31 us | 1.46 us | 1.08 us |
| same, rail reaching 1.0 V at 2.0 us | 1.66 us | 1.89 us | 1.36 us |

At ss, 0 C the first period counted from the first rising edge ends at 1.62 us. The clock runs at 3 to 4 MHz
in its first periods, faster than when settled, because the reference overshoots.
