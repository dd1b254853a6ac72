# System: the carrier's envelope falls while the batteries charge

## Failure
On the system bench from its physical start (rail at 1.2 V, every battery empty), tt, the frame had
four errors: DOUT rose 0.547 us late after the delimiter and missed the three edges that follow data-0.
ENV at full carrier ended each symbol only a few millivolts above REF, then below it.

## Cause
A scratch copy of the system deck with the whole run at full carrier (16 us, tt, `signoff sim`, 1475 s
of ngspice user time) saved ENV, REF, the rail and the stage-1 and stage-6 batteries. Averaged over
0.5 us:

| time  | rail    | ENV     | REF     | nMOS battery 1 | pMOS battery 1 |
|-------|---------|---------|---------|----------------|----------------|
| 1 us  | 1.163 V | 0.772 V | 0.693 V | 0.00 V         | 0.05 V         |
| 4 us  | 1.144 V | 0.716 V | 0.677 V | 0.32 V         | 0.04 V         |
| 8 us  | 1.171 V | 0.684 V | 0.671 V | 0.41 V         | 0.07 V         |
| 12 us | 1.230 V | 0.662 V | 0.664 V | 0.44 V         | 0.15 V         |
| 16 us | 1.314 V | 0.646 V | 0.657 V | 0.46 V         | 0.21 V         |

REF's bypass ends at POR_N, 1.3 us into the run, and REF settles 70 mV under the carrier's envelope
at that moment. As the batteries charge, the rectifier draws more of the carrier and the envelope at
the antenna falls by 126 mV in 15 us, while REF, which averages over about 20 us, droops by 36 mV.
From 12 us on ENV sits under REF at full carrier. The pMOS batteries charge slowest: at 16 us they
hold 0.21 V against a replica near 0.30 V, so bat_settle's 12.7 us at tt (90% of the final value)
understates how long the envelope keeps moving.

## Fix
None landed. This is the bias-ready condition of the rectifier bias (design review V2): REF's bypass
must end only once the batteries have settled, and the batteries must settle within bat_settle's
5 us so that the system bench's lead-in stays short. Both belong to the both-way rectifier bias
(pending rect_bias, bias_ready); main_typ stays listed until it lands.
