# System: DOUT lost after the delimiter

## Failure
System bench at tt (rail from 1.2 V, 200 kOhm || 330 pF, empty batteries, first-cut rectifier and
limiter): POR_N released at 0.15 us and CLK ran throughout, DOUT followed the delimiter's fall at
4.1 us and then stayed low to the end of the run. Five of the six preamble edges were missed. The rail
fell from 1.2 V to 0.88 V by the end of the delimiter and settled near 0.99 V.

With the second pass on the POR and the demodulator, a run that saved ENV, REF and the follower bias
(signoff sim system, tt, schematic, extra saves in a scratch copy of the bench) gave three frame
errors: DOUT came back 0.32 us after the delimiter, but fell at 37.7 us, before the RTcal pulse,
and did not rise after it.

## Cause
The reference, not the rail. The follower bias VB held at 0.78 V throughout. Between the pulses ENV
drifted down with the carrier (0.58 V after the delimiter, 0.54 V at 36 us) while REF, which could
only leak down at about 1.8 mV/us, stayed at 0.54 to 0.56 V, so ENV crossed under REF with the
carrier on. The cause in the reference is in the note on the reference hold.

## Fix
The reference leaks down at about 6.6 mV/us (see the note on the reference hold). The system bench
at tt then gives no frame error: DOUT follows all six edges within 0.29 us, POR_N never falls and
the rail's minimum is 0.885 V (signoff sim system, tt, schematic). At ss, 0 C and ff, 70 C the same
run still gives five frame errors, because the rail falls throughout the run (to 0.58 V and 0.51 V).
Under CW from the same start (scratch copy of the bench, envelope held at 1, tt) the rail climbs
from 1.11 V at 4 us to 1.44 V at 30 us, so the pump recovers from empty batteries when the carrier
stays on, but after a delimiter has taken the rail near 0.9 V it does not climb past 0.99 V within the
run. That is the open part,
listed in the pending list as rail_low_state.
