# System: DOUT lost after the delimiter

## Failure
System bench at tt (rail from 1.2 V, 200 kOhm || 330 pF, empty batteries, first-cut rectifier and
limiter): POR_N released at 0.15 us and CLK ran throughout, DOUT followed the delimiter's fall at
4.1 us and then stayed low to the end of the run. Five of the six preamble edges were missed. The rail
fell from 1.2 V to 0.88 V by the end of the delimiter and settled near 0.99 V.

## Cause
Open. Two suspects, neither confirmed by a run with the detector's inner nodes saved:
- The rail. The first-cut rectifier started with empty batteries and did not recover: 1.11 V at 4 us
  and falling. A 12 us CW run of the rectifier of the start-up fix (kick capacitors and follower
  boost) from the same start holds 1.12 V at 3 us and climbs to 1.22 V at 12 us, with the stage-1
  nMOS battery at 0.41 V against a 0.50 V target.
- The reference. During the 12.5 us delimiter REF slews down towards the low envelope through its
  pseudo-resistor; if the detector's follower bias also sags with the rail at 0.88 V, ENV may not
  climb back over REF when the carrier returns.

## Fix
None yet. The next system run, with the current rectifier and limiter, and a run that saves ENV, REF
and the follower bias through the delimiter, decide between the two.
