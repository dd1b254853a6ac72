# Simulation: false charge on the pMOS batteries at the default tolerance

## Failure
With the battery clamps in place the pce runs still showed every pMOS battery climbing under the
carrier, at every corner: at tt, -10.7 dBm, 200 kOhm the stage-3 pMOS battery rose from 0.356 to
0.367 V between the 4-6 us and 6-8 us windows, about 5.5 mV/us, and the same deck with 0 V sense
sources in the PG branches held it near 0.31 V. A circuit does not change with a sense source, so
the figure was numerical.

## Cause
Each pMOS gate carries some 160 uA of RF displacement current through the switch's 70 fF of gate
capacitance, while the battery's DC balance is a few nA, about 1e-17 C a carrier period. The
trapezoidal steps at the default reltol of 1e-3 leave an error of that size each period, and it
adds up on the battery as a drift.

## Fix
The pce deck runs at reltol 1e-4. A reduced array (six cells, real pMOS batteries, kick capacitors
and clamps, no feed, nMOS batteries ideal at 0.5 V, -10.7 dBm, 200 kOhm and 1.4 uA, tt, 6 us,
run by ngspice on scratch decks) gave the stage-3 pMOS battery averaged over 2-4 us and 4-6 us:

| method | reltol | maximum step  | 2-4 us  | 4-6 us  | rail    | CPU    |
|--------|--------|---------------|---------|---------|---------|--------|
| trap   | 1e-3   | 1/20 period   | 0.382 V | 0.396 V | 1.764 V | 11.6 s |
| trap   | 1e-3   | 1/40 period   | 0.348 V | 0.342 V | 1.881 V | 22.7 s |
| trap   | 1e-3   | 1/80 period   | 0.344 V | 0.338 V | 1.885 V |        |
| trap   | 3e-4   | 1/20 period   | 0.362 V | 0.364 V | 1.854 V |        |
| trap   | 1e-4   | 1/20 period   | 0.343 V | 0.334 V | 1.904 V | 19.6 s |
| trap   | 1e-4   | 1/10 period   | 0.345 V | 0.336 V | 1.903 V | 19.9 s |
| trap   | 1e-5   | 1/40 period   | 0.341 V | 0.331 V | 1.893 V |        |
| gear   | 1e-3   | 1/20 period   | 0.354 V | 0.350 V | 1.880 V |        |
| gear   | 1e-5   | 1/40 period   | 0.341 V | 0.332 V | 1.895 V |        |

With no feed the clamp must pull the battery down, and every setting but the coarse ones does so.
reltol 1e-4 agrees with the two finer runs (1e-5 trap and gear) within 3 mV and 11 mV of rail;
a shorter step at the default reltol costs as much and agrees less. The whole-IP pce deck at tt,
-5 dBm, 860 MHz, 10 us gave 20.49% at reltol 1e-4 with the 1/20 step and 20.44% with the 1/10 step
(`signoff sim` on scratch copies); the 1/10 step took more CPU, because the error control then sets
the step, so the deck keeps 1/20. reltol 1e-4 costs about 40% more CPU a microsecond in the
whole-IP deck.

The landed decks of the other benches (startup, limit, demod, iq, system) were not rerun at the
tighter tolerance; their figures are timings and peaks over a few microseconds rather than a
battery balance over many, but their battery levels carry the same error.
