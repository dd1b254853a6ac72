# Demodulator: reference left reset low at ss 0 C

## Failure
At ss, 0 C and a 1.2 V rail REF trailed the offset follower by 40 mV when the bypass released,
so ENV - REF started at 70 mV instead of 42 mV.

## Cause
The bypass transmission gate (0.42 um regular nMOS, 0.42 um pMOS) was nearly off with both sides
near 0.55 V, which left a time constant near 1 us on the 1 pF reference.

## Fix
The switch is a 2 um low-Vt nMOS and a 4 um low-Vt pMOS. REF now sits within a few millivolts of the
offset follower at release at every corner run.
