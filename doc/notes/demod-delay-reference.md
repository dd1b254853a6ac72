# Demodulator bench: negative fall delay with a strong carrier

## Failure
At ff, 70 C and -3 dBm the bench printed a fall delay of -0.019 us: DOUT fell before the midpoint of
the envelope's falling edge. The sign-off tool rejects a delay that meets its limit only by being
negative.

## Cause
With a strong carrier the envelope drops by the ENV to REF offset within the first part of the 0.25 us
edge, and the fast corner's comparator then answers within a few tens of nanoseconds. Measured from
the edge midpoint the delay of a fast detector is negative, which says nothing about the detector.

## Fix
The bench measures both delays from the 10% point of the envelope edge (0.1 us before the midpoint),
where the edge has begun. Every delay reads 0.1 us longer than from the midpoint, so the limit is
harder to meet, not easier. The figures are positive at every corner run.
