# Rectifier: start-up into 200 kOhm on 2 pF at ss, 0 C

## Failure
The startup deck judges the rail on 2 pF with no load. A copy of the deck at ss_cold with 200 kOhm
added across the 2 pF (every node from zero, -10.7 dBm, 915 MHz, 15 us at a 1/20 period step, one
ngspice run, 597 s of CPU) reaches 1.13 V near 4.8 us and then falls to 0.52 V by 13 us, where it
stays to the end of the run.

## Cause
Not traced in this run: battery and bus nodes were not saved. The start runs on the unbiased pump
and the kick capacitors, so the reading that fits is a start that outruns the rectifier bias, with
the load taking more than the partly biased pump delivers once the kick is spent.

## Fix
None in the circuit. The datasheet gives the start-up figure on 2 pF with no load and says that the
start into this load falls back; the start into a load on the storage capacitance of the operating
conditions (at least 330 pF) is not shown by a bench.
