# ibias: start-up did not re-arm after a deep rail dip

## Failure
The biasdip bench takes the rail from 1.2 V down to vdip in 1 us, holds it 5 us and brings it back to
0.9 V in 1 us, at ss, 0 C. With the start-up as first drawn the reference came back within 10% of its
final current 0.54 us after the rail's 90% point for vdip = 0.5 V, but 1.17 us after it for vdip = 0.3 V.
At 0.5 V the core never stops (each sink keeps about 2.1 nA of its 14.7 nA), so that case passes
without any help from the start-up. At 0.3 V each sink falls to about 20 pA and the core has to grow
again from there.

## Cause
The timing node su is charged by MS2, a copy of the core current, and the inverter MIP/MIN turns the
kick MK off once su is high. A falling rail does drag su down with it (MS2 conducts backwards and CS
holds the charge), but the first inverter had a standard-Vt pMOS of minimum length. After a dip to 0.3 V
su sits near 0.36 V, so at a 0.9 V rail the pMOS saw about 0.5 V against a threshold of about 0.7 V at
ss, 0 C and the kick never came back. The reference then restarted only from its own leakage and the
rail's coupling.

A pMOS kick from VDD straight into vn, driven by su with no inverter, was tried first. With a low-Vt
kick of W 1 um, L 0.5 um its leakage at ff, 70 C raised every sink from 32.3 to 51.7 nA. Two stacked
kick devices of L 0.7 um cut that to 33.7 nA, but the kick then ended late and the reference overshot:
0.89 us at 0.8 V, ss, 0 C against 0.68 us before, and 1.1 to 1.7 us at 1.2 V when MS2 was made weaker
to keep the kick on after a dip. That circuit was dropped.

## Fix
MIP is now a low-Vt pMOS of W 0.42 um, L 1 um. It trips about a threshold below VDD, so the kick comes
back as soon as the rail stands a threshold above the lowest level that su was dragged to. The long
channel keeps its leakage into MIN small (the reference current at ff, 70 C, 1.8 V is 0.257 uA, as
before). MR, an nMOS held off, leaks su down if the core ever stops with the rail up; at ss, 0 C that
takes far longer than a frame and only the rail's dip is relied on. The biasdip bench now gives the
figures below (t_restart_us, 1 us edges, 5 us hold, ss, 0 C).

| vdip  | before   | after    |
|-------|----------|----------|
| 0.5 V | 0.54 us  | 0.54 us  |
| 0.3 V | 1.17 us  | 0.86 us  |
| 0 V   | not run  | 0.61 us  |

With 10 us edges the bench reads 1.5 us at 0.3 V before and after, because the rail is still ramping
for 1.5 us after its 90% point and the consumer diodes follow it (the same effect as on the 10 us ramp
of the biasstart bench). The biasstart figures did not move (0.41 us tt, 0.48 us ss_cold, 0.34 us
ff_hot on the 1 us ramp, 0.66 us at 0.8 V, ss, 0 C).
