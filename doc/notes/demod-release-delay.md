# Demodulator: reference released at the wrong time

## Failure
In the first cut the reference left its bypass 0.6 us after POR_N at ff, 70 C, and had not left it by
the end of the 6 us bench at ss, 0 C, so at ss REF simply followed E2 through the switch. When the
reset of the POR was lengthened, the release at ss came 3.9 us into the bench, during the pulse.

## Cause
The release delay charged 10 fF from a 0.42 um by 4 um pMOS mirrored from the 1 um by 2 um IB diode.
The two geometries track poorly over process and temperature. The bias source also overshoots at
start-up: in its first few hundred nanoseconds the IB diode sits 0.1 to 0.25 V above its settled
voltage at tt and ff, so a delay integrated from a mirrored current runs short while the overshoot
lasts. With the POR released 0.15 us after its threshold, POR_N came during that overshoot.

## Fix
The delay charges 8 fF and the gates of the release inverter from a 0.42 um by 1 um pMOS (about
17 nA), which puts the release about 0.7 us after POR_N with a settled bias. The POR now holds reset
about 1 us after its threshold, so the overshoot is over when POR_N rises, and the gate boost, which
runs until POR_N, leaves VB settled.

A boost that ran until the release instead was tried with its gate switched to VDD. An lvt switch on
the mirror gate leaked tens of nanoamperes into IB at 70 C and starved every mirror, and a
regular-Vt switch did not turn on at ss, 0 C on a 1.2 V rail. The boost switch on VB is regular-Vt
for the same leakage reason.
