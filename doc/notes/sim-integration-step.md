# Simulation: integration method and step for RF runs

## Failure
The first whole-IP runs used gear integration with a 27 ps maximum step (1/40 of
the 915 MHz period). The start-up bench then read the rail about 6% high, and a
2.5 us run took 230 s of CPU, so the 41.5 us system run did not finish within
40 minutes.

## Cause
Gear's second-order formula damps the RF swing at the pump nodes too little at
a coarse step and overstates the rectified current. The cost grows with the
number of steps and with about 370 MOSFETs of the whole front end (the plan's
calibration assumed 130).

## Fix
Rail of the start-up bench at 0.4 us, tt, from all nodes at zero, one thread:

| method | maximum step | rail at 0.4 us | against trap, 15 ps | CPU for 0.4 us |
|--------|--------------|----------------|---------------------|----------------|
| trap   | 15 ps        | 0.2585 V       | reference           | 81 s (loaded)  |
| gear   | 15 ps        | 0.2629 V       | +1.7%               | 60 s           |
| trap   | 27 ps        | 0.2610 V       | +1.0%               | 32 s           |
| trap   | 36 ps, KLU   | 0.2649 V       | +2.5%               | 43 s (loaded)  |
| trap   | 45 ps, KLU   | 0.2703 V       | +4.6%               | 23 s           |
| gear   | 27 ps        | 0.2734 V       | +5.8%               | 32 s           |
| gear   | 45 ps        | 0.2960 V       | +14.5%              | 19 s           |

Every configuration now runs trapezoidal integration with the KLU solver
(`[spice] options`). The long whole-IP benches (startup, limit, iq, system)
take a 36 ps maximum step, 1/30 of the period; the pce bench keeps 1/40 of
its own period. The whole 2.5 us start-up run then took 145 s against 230 s,
and its rail at 2.4 us moved from 0.80 V to 0.78 V. Times marked loaded were
taken while other runs shared the machine.
