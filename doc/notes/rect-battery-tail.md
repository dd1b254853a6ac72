# Rectifier: batteries take too long to charge

## Failure
From empty batteries on a forced rail with the real ring and bias (batstart bench), the last of the
twelve batteries reached 90% of its settled voltage after 14.4 us at tt, against 5 us.

## Cause
The first PH1 phase charges the flying capacitors most of the way, because the bus follower then has
a large gate drive. The last tenth is slow. Within 50 mV of its target a follower biased at 5 nA
delivers only about 20 nA into 3.6 pF (nMOS bus) or 7.2 pF (pMOS bus) of flying capacitors, and a
battery left above its target drains through the 5 nA bias alone.

## Fix
The bias block runs both bus followers at 21 times their current for the first microseconds. A 5 nA
unit charges the 64 fF timer capacitor CT. Until its inverter trips (about 8 us at tt, 1.5 V), the
feed, the follower diode, the replica and the follower of each bus are joined by copies 20 times
larger, switched in as a set. Each device then carries the same current density as its unit, so the
bus voltages stay where they are (within 2 mV at tt, 1.5 V) and only the transconductance rises. The
boost draws about 0.4 uA while it runs and nothing afterwards. The batstart bench starts CT empty,
as after power-up.

## Attempts
Each attempt was run with the batstart deck at tt, 1.5 V. The start-up kick capacitors of the
start-up note were in place, and they add to each battery's capacitance, so that a flying-capacitor
transfer closes about 42% of the error in place of 60%.

| # | change | t_bat_us |
|---|---|---|
| 0 | first cut, no kick capacitors | 14.4 |
| 1 | boost, copies 10 times larger | 10.3 |
| 2 | boost, copies 20 times larger | 7.5 |
| 3 | as 2, flying capacitors 0.9 and 1.6 pF in place of 0.6 and 1.2 pF | 11.8 |

Attempt 3 brought the nMOS batteries to 4.4 to 5.2 us, but the pMOS batteries settled later
(8.7 to 11.8 us), after the boost had ended. Attempt 2 stays in the schematic. The row is missed at
7.5 us, the pMOS batteries being last.
