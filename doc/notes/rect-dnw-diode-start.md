# Rectifier: transient stalls on the p-well diodes

The first fixed-rail runs of the array stopped within a nanosecond with
"timestep too small" on a p-well diode
(`sky130_fd_pr__model__parasitic__diode_pw2dn`). The kit's well diodes have a
series resistance below a nano-ohm, so each adds an internal node tied almost
rigidly to its anode. A run started with `uic` leaves that internal node at
0 V while the anode starts at its `.ic` value, which drives an enormous
current at the first step. The sparse solver also failed on these nodes where
KLU did not.

Decks now start from an operating point that honours `.ic` (no `uic`) and use
`.options klu`. Even so, the p-well diodes stalled later runs at random
points: the one on the battery node PG (switch MB8N) within a microsecond,
and the one of the stage-1 main switch, between VSS and VDD, after 0.95 us
at 960 MHz. The p-well to deep n-well diodes are therefore not in the
schematic. Their junctions are about 18 fF on each stage input (to VDD) and
about 3 fF on each PG node, small beside the 1 pF storage and 0.8 pF battery
on those nodes. The deep n-well to substrate diode of each stage
(`diode_ps2dn`, 150 um2) stays in and has caused no stall.
