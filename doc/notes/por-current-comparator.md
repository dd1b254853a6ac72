# Power-on reset: current-comparator detectors did not trip

## Failure
Four detectors that compare a mirrored two-threshold stack current with a single pMOS pull-up
either never released, released at 0.4 to 0.6 V, or drew 0.3 to 1.6 uA at 1.5 V (tt, 1 ms ramp).

## Cause
Near 1 V the stack devices are in moderate inversion, so the stack current does not follow the
half-slope exponential that the comparison relies on. Every pull-up that holds the decision node high
below 0.8 V (a low-Vt pMOS) also conducts tens to hundreds of nanoamperes above it.

## Fix
The detector was replaced by a high-Vt pMOS that charges the hold capacitor into a Schmitt trigger,
with a regular-Vt pMOS in the output driver so that POR_N can't rise on a low rail. It draws under
1 nA once released. Its release follows one pMOS threshold, so it drifts about -2.5 mV/K and misses
the window at ff 70 C (see por-release-drift.md).

That detector was replaced in turn by a comparison of a diode stack with a single high-Vt pMOS, whose
thresholds cancel (see the release note).
