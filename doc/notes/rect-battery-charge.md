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
