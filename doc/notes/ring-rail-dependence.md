# ring_osc: clock frequency falls with the rail

## Failure
The clock runs at 2.6 MHz at 1.2 V and 2.0 MHz at 1.5 V (tt). At ss, 0 C it runs at 1.38 MHz at 1.2 V and
1.06 MHz at 0.8 V, which is below the 1.2 MHz floor.

With the start-up changes (see the ring start-up note) the ring bench gives 2.51 MHz at 1.2 V and
1.97 MHz at 1.5 V (tt), 1.41 MHz at 1.2 V and 1.08 MHz at 0.8 V (ss, 0 C), and 3.24 MHz at 1.8 V but
5.97 MHz at 0.8 V (ff, 70 C). Both ends of the rail are outside 1.2 to 4 MHz at one corner.

## Cause
With equal pMOS and nMOS starving currents each stage switches only when its input has crossed most of
the rail, so the stage delay grows with the rail. At ss, 0 C the reference also delivers about a third
less current.

## Attempt
A pMOS starver four times stronger than the nMOS one makes the rising edge trip near a fixed threshold
and flattened the frequency against the rail. The ring then ran at about 5 MHz at tt and 9 MHz at ff,
three times the expected rate, most likely in a harmonic mode. That change was taken out. This note stays
open.
