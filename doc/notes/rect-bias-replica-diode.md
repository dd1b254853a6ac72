# Rectifier bias: replica-diode buses, not landed

## Failure
The bias on the landed cells drives each battery bus through a source follower at 5 nA, so a battery
left above its replica drains only at that current, kick capacitors couple rail steps into the
batteries, and the standard-Vt refresh switches are off at ss, 0 C below a 1.2 V rail. In the system
bench this locks the pump low after a delimiter at ss, 0 C and ff, 70 C (pending key rail_low_state).

## Attempt
A second bias was built and run; its source is not kept. Each bus is its replica
itself (the replica diode fed by a 20 nA source), so a bus pushed past its replica is pulled back
exponentially and one left short is pulled up by the source. Boost copies of 64 and 96 units run until
a switched-capacitor count of about twelve PH2 pulses raises RDY; the phases run at CLK until RDY and
at CLK/4 after it. The kick capacitors are gone, the refresh switches are low-Vt, and RDY ends REF's
bypass in the envelope detector.

Forced-rail runs with no carrier (`signoff sim`, schematic) gave:

| figure                                   | limit  | tt      | ss_cold | ff_hot  |
|------------------------------------------|--------|---------|---------|---------|
| last battery at 90% (batstart)           | 5 us   | 5.08 us | 10.6 us | 16.0 us |
| worst battery error in a 0.3 V rail dip  | 30 mV  | 32.7 mV | 108 mV  | 245 mV  |
| replica change from 1.8 V to 0.8 V       | 50 mV  | 15.4 mV | 29.7 mV | 45.1 mV |
| RDY after the rail comes up              |        | 6.9 us  | 14.0 us | 1.5 us  |

Seven recorded attempts on the battery charge-up gave 11.0, 3.0, 3.0, 4.4, 2.6, 2.2 to 3.2 and 5.1 us
at tt, each with its own fault (boost mirrors loading IB_REC, a narrow finger far from its ratio, bus
sag on each share), and 6.3 to 10.6 us at ss, 0 C.

## Why it is not in the product
No PCE, start-up or frame figure exists for it. The pce deck from the physical start cost 65 s of CPU
for its first 0.1 us and 250 s for 0.3 us, against 22 s for 0.1 us of the preset deck, and no run
reached its settled window. At ss, 0 C RDY comes at 14 us, which would push every demod run past 18 us
of carrier. At ff, 70 C the count ends the boost after 2 us, before the batteries are charged, and the
stage-6 nMOS battery, above VDD, leaks through the refresh pMOS whose gate stops at VDD. Landing it
would have left the specification's PCE, start-up and main-function rows unjudged on the cells that CI
runs.

## Next
A boost that needs no mirror on IB_REC, a ready count that follows the batteries rather than a fixed
number of pulses, and a gate drive above the rail for the stage-6 refresh switches; then the pce bench
from the physical start with its cost found.
