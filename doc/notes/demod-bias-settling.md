# Demodulator: follower sinks settling for several microseconds

## Failure
In a stand-alone run with an ideal 20 nA bias, ENV drifted down by 0.13 V between 1 and 2.5 us after
the rail came up, with the follower gate held at a fixed voltage.

## Cause
The sink reference NB was fed with 20 nA and carried the gates of the follower sinks (8 um by 2 um and
5 um by 2 um) and its own diode, about 240 fF in all. It charged at about 80 mV/us, so the sink
current, and ENV with it, took about 5 us to settle. The comparator's tail mirror had the same
problem. In the whole IP the start-up overshoot of the bias source hid most of it.

## Fix
The sink diode and sinks are now 0.5, 4 and 2.5 um wide at L = 1 um, and the comparator's tail
mirror 0.5 and 3.75 um at L = 1 um. The ratios are unchanged, the gate load is a quarter, and the
sinks settle within about 1 us. These devices set currents only, so their matching is not critical.
