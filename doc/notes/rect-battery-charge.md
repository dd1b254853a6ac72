# Rectifier: replica current cannot charge the batteries

A replica fed with 5 nA charges the flying capacitors at 5 nA. The twelve
batteries and their flying capacitors hold about 6.6 pC when charged
(6 x 0.4 pF x 0.5 V and 6 x 0.8 pF x 0.3 V on the batteries, 1.5 times that on
the flying capacitors), which would take more than a millisecond.

Each replica now drives its bus through a source follower (MNF from VDD for
the nMOS bus, MPF to VSS for the pMOS bus) whose matched diode sits in the
replica's own branch. At rest each follower carries 5 nA. When a flying
capacitor pulls its bus away from the replica, the follower's gate drive rises
and it delivers microamperes, so the first PH1 phase refills the flying
capacitors completely. The charge-up then takes about 2.5 bias-clock periods,
set by the ratio of flying capacitor to battery.

The followers push one way only (the nMOS bus up, the pMOS bus down). A
battery left above its target drains through the 5 nA follower bias, shared by
six flying capacitors. This is the normal direction of start-up but not of a
rail step.

Current budget of the bias, at a 1.2 V rail:

| item                                        | current |
|---------------------------------------------|---------|
| IB_REC input diode                           | 20 nA   |
| nMOS replica and follower diode              | 5 nA    |
| sink reference                               | 5 nA    |
| pMOS replica and follower diode              | 5 nA    |
| nMOS bus bias                                | 5 nA    |
| pMOS bus bias                                | 5 nA    |
| flying-capacitor plate parasitics (estimate) | 50 nA   |

The last row assumes about 0.035 fF/um2 from the metal-3 plate to the substrate
on the 900 um2 of flying capacitor per stage, swung by 3 V in total over the
six stages on each side, at 500 kHz. It is drawn from the stage nodes, not
from IB_REC, and is not in the schematic, because the kit's MIM model has no
plate parasitic.

While the start-up boost runs (battery-tail note), the bias draws about 0.4 uA more. It ends about
8 us after IB_REC flows and draws nothing afterwards.

## Charge-up on the landed cells

A copy of the batstart deck that writes the bias buses (tt, 1.5 V rail, `signoff sim`, 24 us, schematic)
gave a last battery at 90% after 12.7 us, as the bench. At 5 us the nMOS batteries stood at 0.40 V
and the pMOS batteries at 0.25 V, 82% and 76% of their values at the end of the run (0.49 V and 0.32 V).
The buses were at their targets within 1 us; the batteries then rose in steps, one for each PH2 pulse,
and crept up by a further 20% over the next 20 us. Each PH2 moves a battery 60% of the way to its
flying capacitor (600 fF against 400 fF for the nMOS battery), and the bias clock is CLK/4, 0.49 MHz at
tt on a 1.5 V rail, so three transfers take 6 us. A 5 us charge-up needs the bias clock at CLK while
the batteries charge, as revision 3 of the architecture allows, and that is the ready-signal work of
the both-way bias.

With the ring's divider redrawn (TSPC flops, static NOR phases) the batstart bench in a clean-clone CI
run gave 8.70 us at tt. The bias clock's rate is unchanged, so the gain comes from the phases' start
state and edges; the bus and battery record above was not repeated on the redrawn divider.
