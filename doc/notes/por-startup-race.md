# Power-on reset: early release on a rail step and a low rail

## Failure
With the rail stepped to 1.2 V and every node at zero, as in the iq and system benches, POR_N rose
20 ns after the step at tt. On a 0.5 us ramp to 1.8 V it rose 0.2 us after the threshold. In an
earlier assembly POR_N rose to 0.35 V with the rail at 0.41 V, so the bench read a release at 0.26 V.

## Cause
At the step the latch output Q rose as fast as its complement, and the release detector, correct at
1.2 V, set the latch within 5 ns, before the hold capacitor had been emptied. With that capacitor tied
to VDD the rail step had pulled it up as well. On the low rail the Schmitt trigger's regular-Vt pMOS
pull-up lost to nMOS leakage, and a short output pMOS then pulled POR_N up.

## Fix
Two 33 fF MOS capacitors give the latch its reset state on a step (QB to VDD, Q to VSS). The latch
sets only while the Schmitt output reports an empty hold capacitor, and the capacitor is tied to VSS.
POR_N is a NOR of the latch and the Schmitt output, with low-Vt pull-downs, so it stays low on any rail
while the latch is reset. From the step POR_N now rises after 1.04 us at tt, 1.26 us at ss, 0 C and
0.80 us at ff, 70 C, and after 1.10 to 1.26 us on a 0.5 us ramp to 1.8 V.
