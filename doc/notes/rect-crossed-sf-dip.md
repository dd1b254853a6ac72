# Rectifier: rail dip at sf on a 1.2 V rail, -10.7 dBm

## Failure
The pce bench at the crossing sf, 27 C, 1.2 V (-10.7 dBm, 915 MHz, 200 kOhm; `signoff sim
crossed/elard_crossed.toml pce`, schematic of the clamped bias) starts the rail at 1.60 V and each
battery at its replica's level. At 0.63 us into the run the pMOS bus steps from 0.49 to 0.72 V,
the pMOS batteries of stages 3 to 5 fall, the nMOS batteries of stages 2 to 6 fall to 0.04 to
0.08 V by 1 us, and the rail falls from 1.47 to 0.95 V. The batteries then climb back for the rest
of the 12 us run; over its last two PH1 periods the rail still moves 43.9 mV/us and the batteries
25 mV/us, and the output reads 1.46 V. At -5 dBm into 20 kOhm at the same crossing the run settles
to 1.30 mV/us with 18.8% PCE.

## Cause
Not traced. The step of the pMOS bus comes with the first bias-clock edges of the run; whether it
is the boost, the follower or the transfer that lifts it was not separated.

## Fix
None yet; the case stands in the pending list (crossed_rf_benches).
