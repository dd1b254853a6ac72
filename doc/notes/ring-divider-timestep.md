# ring_osc: divider skipped states

## Failure
The divide-by-4 skipped states, so PH1 and PH2 overlapped by about 1 ns at most corners. It first used
transmission-gate master-slave flops with a clock complement from one inverter. The flops were then
replaced by edge-triggered flops of three NAND latches, which need no complement. The skipping went on.

## Cause
The bench ran with a 2 ns maximum time step. The flops switch in well under 1 ns, so whole edges fell
inside one step and the order of events inside a flop was lost. It is not known whether the
transmission-gate flops would have worked at a finer step.

## Fix
The ring bench now limits the step to 0.25 ns. At that step the counter runs through its four states
at every corner tried, and PH1 and PH2 are separated by one CLK period (383 ns at 1.2 V, tt). The NAND
flops were kept because a single-phase clock cannot race them. They were later replaced by true single-phase clock flops, whose races are in the TSPC clock-edge note.
