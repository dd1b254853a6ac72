# Rectifier: refresh switches of the end stages over 1.95 V at +5 dBm

## Failure
At +5 dBm from all nodes at zero (limit bench deck, 200 kOhm || 20 pF, ss, 0 C, 4 us) the rail rose
to 1.85 V. The top plate of the stage-6 nMOS flying capacitor reached 1.96 V above VSS, across the
drain and body of MB1 and 1.95 V from its gate (PH1 low).

The table below gives the worst voltages of that run between the terminals named.

| node                      | against             | devices            | worst   |
|---------------------------|---------------------|--------------------|---------|
| xdut.xrect.x6.tn          | VSS                 | MB1 drain to body  | 1.96 V  |
| xdut.xrect.x6.tn          | xdut.ph1            | MB1 drain to gate  | 1.95 V  |
| xdut.xrect.x6.ng          | VSS                 | MB3N drain to body | 1.88 V  |
| xdut.xrect.x6.ng          | xdut.ph2            | MB3N drain to gate | 1.87 V  |
| xdut.xrect.x6.ng          | xdut.ph2b           | MB3P source to gate| 1.85 V  |
| xdut.xrect.x5.ng          | VSS                 | MB3N drain to body | 1.72 V  |
| xdut.xrect.x1.bp          | VDD                 | MB6 drain to body  | 1.68 V  |
| xdut.xrect.x1.pg          | VDD, xdut.ph2b      | MB8P               | 1.66 V  |
| xdut.xrect.x1.pg          | xdut.ph2            | MB8N gate to source| 1.63 V  |

## Cause
The stage-6 nMOS battery sits on N5, so NG and the top plate TN reach N5 plus the replica voltage.
Settled on a 1.95 V rail this is about 1.63 V + 0.62 V = 2.25 V at ss, 0 C. The batteries had not
settled in the 4 us run, so the figures above are below the settled worst case. The refresh switches
of that battery are driven by rail-to-rail phases and MB1 and MB3N have their bodies at VSS, so the
whole node voltage appears across gate and drain or drain and body. The stage-1 pMOS battery has the
mirror problem below VSS, smaller because N1 is above the pMOS replica voltage at +5 dBm.

## Status
Not fixed. A fix needs its own stage-6 (and stage-1) refresh switches: cascoded devices with their
bodies in a deep n-well p-well at the bus voltage, and a pMOS gate drive that stays within 1.95 V of
NG. The lead's limit bench should print the nodes of the table against the terminals named.
