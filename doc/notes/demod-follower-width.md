# Demodulator: wider followers lowered the envelope swing

## Failure
To cut the threshold mismatch between the envelope follower M1 and the offset follower M2, both were
made three times wider (12 um and 2.4 um at L = 0.5 um, replicas MVB1 and MVB1B widened to match the
density). In the stand-alone deck at ff, 70 C on a 1.8 V rail with a 0.75 V carrier, ENV at CW came
out at 0.831 V against 0.885 V before, the ENV to REF offset fell from 69 mV to 26 mV, and DOUT fell
once just after the release of the reference (one bit error).

## Cause
ENV is a DC level, so the depletion capacitance of M1's gate to its own well loads the gate node G
against the 80 fF coupling capacitor. Three times the gate area lowered the coupling ratio at G. The
offset grows with the carrier because G sees more of it than G2, and that margin was lost.

## Fix
M1 and M2 keep their sizes (4 um and 0.8 um). Margin under mismatch comes instead from a larger
density ratio in the offset follower, a smaller ENV capacitor and a faster comparator (the note on the
rise delay under mismatch).
