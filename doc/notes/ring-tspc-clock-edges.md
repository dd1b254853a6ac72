# ring_osc: TSPC divider raced on slow clock edges

## Failure
The divide-by-4 was redrawn as two true single-phase clock (TSPC) toggle flops, with CLK made from a4
by one inverter and stage 4 of the ring starved harder to sharpen a4. At tt and ss, 0 C the counter ran
correctly, but at ff, 70 C, 1.8 V the first flop's output A settled between the rails (0.4 to 0.75 V),
PH1 and PH2 overlapped by 172 ns and the block drew 21 uA instead of 0.36 uA.

## Cause
Starving stage 4 harder did not sharpen a4: its output still follows the slow input from a3, so a4 fell
in 77 ns and CLK rose in 12 ns. A TSPC flop needs both clock edges short against its own stage delays.
While CLK falls, the precharge of Y turns on before the clocked pull-down of the output turns off, so a
high output is pulled down. While CLK rises, stage 1 is still open when the new output comes back to its
input, so X moves and Y is discharged a second time. Both races were lost at ff, 70 C.

## Fix
The counter takes its clock from the ring's own buffer (two starved inverters and two plain ones from
a4 to CLK), and stage 4 keeps its first-cut starvers. In each flop P2 is 0.5 um long, so X moves late
after the clock rises, and P3 is long, so Y precharges slowly while it falls. With that buffer the ring
bench gives PH1 and PH2 apart by 308 ns at ff, 70 C, 1.8 V and 157 ns at 0.8 V, with the block drawing
1.33 uA at 1.8 V (`signoff sim`, ring, ff_hot).

P3 was first 1 um long. At 0.8 V, ss, 0 C it then failed to precharge Y within half a clock period, and
the first flop divided by 3 (A high for two CLK periods, low for one). At L 0.5 um the counter runs
through its four states at 0.8 V, ss, 0 C and at 1.8 V, ff, 70 C.
