# ring_osc: phase outputs drifted while held

## Failure
PH1 and PH2 were first dynamic NOR gates of three devices: the pull-down gated by B was left out, so a
phase output floated low while A was low and B blocked its pull-up. With the ring slowed to 1.12 MHz at
ff, 70 C, 1.8 V (a bench current in place of the reference), the floating outputs rose to 0.14 and
0.16 V, close to the 10% level at which a phase counts as high, and the divider output B, which floats
while A is low, rose to 0.39 V.

## Cause
Subthreshold leakage at 70 C through the off pMOS devices, over one CLK period of hold at the slowest
clock. A floating phase line also drives the gates of the rectifier's refresh switches.

## Fix
PH1 and PH2 are static NOR gates (two more devices). The output pMOS of each flop (P4) is 0.84 um wide
and 0.3 um long, which leaks less into a held-low output than a minimum device. At 1.12 MHz, ff, 70 C,
B now stays below 0.07 V and the phases below 0.01 V while held low.
