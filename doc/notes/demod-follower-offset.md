# Demodulator: offset follower gave almost no offset

## Failure
After the offset follower was moved to its own gate, a stand-alone run at tt with no carrier showed
E2 only 2 mV under ENV, against about 38 mV expected from a 3x current density.

## Cause
The envelope follower is 4 um by 0.5 um and the offset follower was 2 um by 1.2 um. At the same
current density the short device has a lower threshold (its drain sits about 1 V above its source),
which cancelled the density ratio. An offset set by a density ratio only holds between devices of
the same length.

## Fix
The offset follower is 0.8 um by 0.5 um, the same length as the envelope follower, at 100 nA against
160 nA: 3x the density and 44 mV at 27 C with no carrier. Its smaller area raises its threshold
mismatch, which the mismatch runs cover.
