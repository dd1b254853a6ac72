# ibias: sink current spread over corners

## Failure
The sinks are meant to stay within about 30% of 20 nA over corners and a 0.8 to 1.95 V rail. The first
cut gave 11.6 nA at 0.8 V, ss, 0 C (-42%) and 31.3 nA at 1.95 V, ff, 70 C (+56%).

## Cause
The core current is n VT ln(8) / R. From ss, 0 C to ff, 70 C the thermal voltage rises by 26% and the
high-resistance poly falls from its high to its low corner (1.39 to 1.08 MOhm for the first cut's
1.2 MOhm), so the core current alone moves by a factor of about 1.5. The sinks sat at 68 mV of drain
voltage in their self-cascodes while MN1 saw the whole of vn, so the sink to MN1 ratio moved as well
(0.36 at ss_cold, 0.42 at tt, 0.49 at ff_hot).

## Fix
MN1 is now built like the sinks, a self-cascode pair, so the ratio holds better (0.41 at ss_cold, 0.45
at tt, 0.51 at ff_hot). The sinks give 13.3 nA at 0.8 V, ss, 0 C (-34%), 20.2 nA at 1.2 V, tt, and
32.9 nA at 1.95 V, ff, 70 C (+65%). The ratio of the extremes fell from 2.7 to 2.5. The rest follows the
thermal voltage and the resistor corner, and a compensating resistor with a positive temperature
coefficient of about 3300 ppm/K was not tried, so this note stays open.
