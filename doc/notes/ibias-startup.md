# ibias: start-up too slow at a low rail

## Failure
The first start-up circuit was a pMOS from VDD into the nMOS diode node vn, gated by a node held low by a
MIM capacitor and charged by a pMOS copy of the core current. At 0.8 V, ss, 0 C the reference took 1.4 to
2.6 us after the rail reached 90%, against 1 us.

The second circuit pulls vp down through an nMOS (MK) driven by an inverter on the timing node su. With it
the biasstart bench gave 0.67 us at tt, 0.84 us at ss_cold and 0.52 us at ff_hot on the 1 us ramp, but
1.18 us at 0.8 V, ss, 0 C. An earlier run of that circuit was recorded here as 1.34 us.

## Cause
The kick ends late at a low rail and drives vn about 0.1 V past its final value, so the sinks overshoot
to about 17 times their current. The loop then settles with a time constant of about 0.25 us near its
operating point, set by the gate load on vn (about 115 fF) and vp (about 70 fF) against a transconductance
of under 1 uS at 40 nA. Most of that load was in the self-cascode tops of MP2 and the sinks (W 16 um and
four times W 8 um), which only need to be wider than their bottom devices.

## Attempts
Each attempt below was run with the biasstart bench at 0.8 V, ss, 0 C on the 1 us ramp. The 100 us ramp
gave 0 us in every attempt that started.

| # | change | t_start_us |
|---|---|---|
| 0 | first-cut schematic | 1.18 |
| 1 | sink tops W 8 to 2 um, MP2 top W 16 um L 1 to W 4 um L 0.5 | 0.85 |
| 2 | as 1, with MP1 and MP2 bottom W 4 to 2 um, sink bottoms W 1.2 um for 20 nA | 0.74 |
| 3 | as 2, with a stronger timing copy MS2 (W 1 to 2 um, or L 1 um) | 0.43 to 3.1 |
| 4 | as 2, with MN1 as a self-cascode like the sinks, R from 1.2 to 1.6 MOhm | 0.72 |
| 5 | as 4, with the kick device MK in lvt | 0.68 |
| 6 | as 4, with the inverter pMOS MIP in lvt as well | 0.66 |

Attempt 3 was dropped: the kick then raced su, so the time jumped between runs, and with a smaller CS the
reference never started on the 100 us ramp. Attempt 6 was dropped: the lvt MIP leaks into MIN, which is on
while su is at VDD, and drew 173 nA more at ff, 70 C.

## Fix
Attempt 5 is the schematic. The biasstart bench now gives 0.68 us at 0.8 V, ss, 0 C, and 0.41 us at tt,
0.48 us at ss_cold and 0.34 us at ff_hot on the 1 us ramp (0 us on the 100 us ramp). The reference draws
0.175 uA with its sinks at 1.2 V, tt. A 10 us ramp still reads about 1.1 us at every corner, because the
bench counts the consumer diodes' charging current until the ramp ends 1 us after the 90% point.
