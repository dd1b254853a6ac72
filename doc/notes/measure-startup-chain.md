# Start-up measure: clock period chained from before the ring runs

## Failure
The startup measure took ring_swing_pct from the last whole CLK period ending by 2 us, a period being
three alternating crossings of CLK/VDD (up through 90%, down through 10%). With one redrawn ring at
ss, 0 C the crossings were a rise at 1.798 us out of CLK's unbiased rest level, a fall at 1.890 us and a
rise at 2.016 us, so the first whole period ended after 2 us, yet the measure read 91.6% and passed.

## Cause
In the first tens of nanoseconds the rail is a few millivolts and CLK/VDD moves through 10% with it
(falls at 0.032 and 0.046 us in the startup run at ss, 0 C). The chain began with such a crossing, so
the rise out of the rest level and the first real fall made a whole period that started near zero time.
Its swing was then taken over the whole window, from the start-up ripple to the clock's top.

## Fix
A crossing counts as an edge only while the rail is at least 0.2 V, and three edges make a whole period
only when no two of them are more than 1 us apart. A rest level that drifts under 10% long before the
ring runs is therefore no edge either. The figure is now the swing of the first whole period that swings
at least the row's share (90%, option `-share`), provided it ends by the deadline. Otherwise it is the
largest swing of the whole periods that end by then, or 0 when none does.

The tests build a clock that rests at 22% of the rail after a wiggle through 10% at a rail of a few
millivolts. Starting late, with a first rise at 1.75 us or a first fall at 1.65 us, it reads 0. Starting
in time, with whole periods ending at 1.90 or 1.95 us, it reads 100%. The former measure read 95% for
the late rise and for a rest level that slides under 10% at 0.47 us. A clock swinging from 8% to 95% of
the rail reads 87%.

## Runs
The table below gives the CLK edges of the startup bench (`signoff sim`, schematic, -10.7 dBm, 2 pF)
as the mended measure counts them. The first three edges make the first whole period.

| run | corner | edges | first whole period ends | ring_swing_pct | t_1v0_us |
|---|---|---|---|---|---|
| cells as landed | ss, 0 C | fall 1.719, rise 1.866, fall 1.960 us | 1.960 us | 100% | 1.969 |
| cells as landed | tt, 27 C | fall 0.657, rise 0.819, fall 0.890 us | 0.890 us | 100% | 0.947 |
| POR with its hold timer started by LO (POR crossed-release note, run 8) | ss, 0 C | fall 1.826, rise 1.984, fall 2.086 us | 2.086 us | 0% | 2.110 |

At ss, 0 C the first edge is the ring's fall out of the rest level, which comes from a running clock
and counts, so the landed cells keep 40 ns of margin on the first whole period. The former measure
gives the same figures on these runs.
