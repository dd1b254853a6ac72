# Rectifier: kick capacitors released at POR, refresh switches at ss, 0 C

This design builds on the ready count of the charge-up clock note. It was a first cut, its source is
not kept, and it is not in the product: releasing the kick capacitors costs the start-up rail about 0.4 us at
ss, 0 C (2.41 us to 1.0 V against 2.0 us), and bat_settle is missed at every corner (5.20, 11.41 and
13.53 us at tt, ss, 0 C and ff, 70 C).

## Failure
On the ready-count branch the last battery reached 90% of its settled value after 10.25, 20.1 and
19.8 us at tt, ss, 0 C and ff, 70 C (batstart, `signoff sim`, schematic). The start-up kick capacitors
CKN (NG to VDD) and CKP (PG to VSS) stayed on the batteries once the clock ran. They added 0.42 and
0.46 pF to the 0.4 and 0.8 pF batteries, so a transfer closed 41% of a battery's gap in place of 60%,
and a pMOS battery followed its stage node's drift through CKP. At ss, 0 C on a 1.2 V rail the
refresh transmission gates of the middle stages were nearly off.

## Design
Each kick capacitor reaches its rail through a switch, MKN for CKN and MKP for CKP, whose gate is
POR, an inverter on POR_N in rect_array. When POR falls the far plate (KN or KP) floats and the
capacitor moves with its battery. The switches must conduct from a rail of zero, where the kick is
needed, so both are native devices. MKN then sees its gate at 0 V and both ends at 0.8 V or more,
and is off at every corner. MKP has VSS at one end, so once released it still clamps KP a few tens
of mV under VSS at ss, 0 C and does not open at ff, 70 C, where its threshold is negative: CKP
follows PG downwards. CPR, 0.29 pF from POR to VDD, holds POR on the rail while the rail rises and
MPR is still off.

The refresh gates that sit at mid-rail are low Vt (MB3N, MB4N, MB4P, MB7N, MB7P, MB8P), and MB3P is
standard Vt in place of high Vt. MB3P and MB8N stay out of low Vt because their node leaves the rails
(stage-6 NG above VDD, stage-1 PG below VSS) while their gate holds them off. MB1, which fills the
nMOS flying capacitor from VBN, could not bring TN above about 0.5 V at ss, 0 C (a source follower
from a 1.2 V gate), so the nMOS batteries settled 50 mV under VBN. It is 1 um wide in a p-well on
VBN, free of body effect. MSB, the switch of the nMOS boost replica, sits a threshold under the rail
and is low Vt.

## Attempts
The table gives the last battery's time to 90% (batstart or a scratch copy that also writes the
batteries) and the startup bench at ss, 0 C, all with `signoff sim` on the schematic.

| # | change                                                                  | tt       | ss, 0 C  | ff, 70 C | start-up, ss, 0 C |
|---|-------------------------------------------------------------------------|----------|----------|----------|-------------------|
| 0 | ready-count branch as it stood                                          | 10.25 us | 20.1 us  | 19.8 us  | 1.996 us          |
| 1 | kicks released at POR_N by low-Vt MKN (pMOS) and MKP (nMOS)             | 5.28 us  |          |          |                   |
| 2 | as 1, standard-Vt MKN and MKP, low-Vt refresh gates                     |          | 6.99 us  | 7.75 us  |                   |
| 3 | as 2, MB1 and MB6 1 um with their wells on the buses, MSB and MSG low Vt |         | 10.97 us |          |                   |
| 4 | as 3, MB6 and MSG as in 2                                               | 4.34 us  | 7.86 us  | 5.91 us  | rail stops at 0.45 V |
| 5 | as 4, native MKN and MKP on POR                                         |          |          |          | 2.39 us           |
| 6 | as 5, CPR on POR, MKP 1 um                                              | 5.20 us  | 11.41 us | 13.53 us | 2.41 us           |
| 7 | as 6, refresh gates, MB1 width and MSB as on the ready-count branch     |          |          |          | 2.40 us           |

Attempt 6 is in the schematic. Attempt 4, the one with the fastest charge-up, is the commit before it.

In attempt 6 the nMOS batteries cross 90% at 3.38 us at tt and the pMOS batteries at 5.2 us, which is
what the native MKP costs: CKP follows PG down again as the pMOS batteries charge. At ff, 70 C, where
MKP stays on, the pMOS batteries cross between 6.3 and 13.5 us. At ss, 0 C the last battery is the
stage-2 nMOS battery, at 11.41 us against 3.9 to 4.8 us for the other nMOS batteries, and was not
looked into.

In attempt 1 the nMOS batteries settled 27 mV under VBN at tt, because with KN 0.47 V above a gate
at VDD a low-Vt pMOS MKN conducts backwards and puts part of CKN back on the battery. In attempt 4
at tt the nMOS batteries crossed 90% between 2.46 and 3.07 us and the pMOS batteries at 4.3 us, RDY
rising at 4.37 us. At ss, 0 C the nMOS batteries crossed between 3.1 and 4.8 us, within 35 mV of VBN,
and the pMOS batteries between 6.0 and 7.9 us. At ff, 70 C the pMOS batteries crossed at 3.52 us and
the nMOS batteries last, at 5.91 us, after RDY (3.97 us).

Attempt 3 brought the nMOS batteries to 3.6 to 5.3 us at ss, 0 C but slowed the pMOS batteries to 7
to 11 us. With MSG low Vt the pMOS bus no longer sits 0.1 V high while the boost runs, and that offset
had been hurrying the pMOS batteries towards a value they then kept.

In attempt 4 the standard-Vt switches are off below about 0.75 V of rail at ss, 0 C, so the kicks were
lost and the unbiased pump stalled. Natives carry the kick, but the rail still reaches 1.0 V 0.4 us
late. Attempt 7 puts the refresh switches back and gives the same 2.40 us, so the loss is in the kick
path itself. The likeliest cause is MKN: its source is KN, near the rail, so body effect raises its
threshold to about 0.2 V at ss, 0 C and KN trails VDD by 0.1 to 0.2 V, which takes 0.05 to 0.1 V of
kick from the stage-1 nMOS battery. This was not traced further.

## Still open
The start-up rail needs the kick whole: a switch in the kick path must conduct with no drop from a
rail of zero and still open fully afterwards, at both ends of the rails. A native meets the first on
the VDD side only, and on the VSS side no device of the kit meets the second without a gate driven
below VSS.

After the first transfer a pMOS battery gains only about a quarter of its gap a transfer at ss, 0 C,
against 60% for the first one. MB6 passes VBP, about 0.7 V, with its gate at VSS and a low-Vt threshold
near 0.6 V there, so the pMOS flying capacitor ends PH1 short of the bus. The boost also moves both
buses at ss, 0 C (VBN 0.60 V with the boost and 0.55 V after, VDD - VBP 0.60 and 0.49 V), because the
boost replica's series switches lose their drive a threshold under the rail.

At ff, 70 C the buses and the batteries creep by about 30 mV over 20 us after RDY, so the settled value
that the 90% is taken from is itself late. The buses drive one way only (battery-charge note).
