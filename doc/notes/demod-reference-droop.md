# Demodulator: reference droop through a delimiter at the fast corner

## Failure
With MR at 2 um by 2 um, REF leaked 12.9 mV/us at ff, 70 C (7.3 mV/us at tt, 4.2 mV/us at ss, 0 C),
so it lost 161 mV over a 12.5 us delimiter. The demodulator bench at ff, 70 C, -10.7 dBm and a 1.8 V
rail gave an 80% envelope step of 192 mV and an ENV to REF offset of 44 mV at CW: the droop was larger
than the 148 mV that the step leaves beyond the offset, so DOUT would have risen inside the delimiter.

## Cause
When E2 falls below REF, MR carries a fixed share of the current of its bias diode MBD, set by the
ratio of their W/L (1/4). That current is a mirror of IB, which is about 65% higher at ff, 70 C than at
tt, and the leak rate follows it.

## Fix
MR is 0.7 um by 2 um, 1/11 of MBD. The leak is 4.8 mV/us at ff, 70 C, 2.3 mV/us at tt and 1.1 mV/us
at ss, 0 C, so REF loses about 60 mV over the delimiter at the fast corner, 40% of the margin above.
The rates come from a run of ibias, por and envdet alone on a forced rail with no carrier, with a
charge pulse that lifts REF about 0.1 V above E2 and the slope read over the next 3 us. A leak below
about 1.8 mV/us at tt failed earlier (the note on the reference hold), when the carrier came back
weaker after a delimiter, so the leak was not cut further.

The detector alone at ff, 70 C (ibias, por and demod on a forced 1.8 V rail, a 0.45 V carrier through
1 kOhm, a 12.5 us delimiter and a data-0 with a 2 us low) lost 62 mV over the delimiter against a
267 mV step and a 55 mV offset. REF was still 40 mV under its level before the delimiter when data-0
fell, and DOUT followed that fall in 0.21 us, the delimiter's fall in 0.16 us and its rise in 0.23 us,
each from the edge's 10% point.
