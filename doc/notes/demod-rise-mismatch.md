# Demodulator: rising edge late in a mismatch sample

## Failure
In the fixed-seed mismatch run of the demodulator bench (tt, -10.7 dBm, whole IP) sample 1 answered
the rising edge in 0.513 us, over the 0.5 us limit, with an ENV to REF offset at CW of 52.5 mV against
81.6 mV in the nominal run. The other samples answered in 0.22 to 0.48 us. The nominal fall at
ss, 0 C, -3 dBm was 0.473 us, also close to the limit.

## Cause
The offset is set by the threshold difference between the envelope follower M1 and the offset
follower M2, whose 0.4 um2 gate gives about 8.6 mV of threshold sigma on its own. The comparator adds
about 7 mV of sigma on its rising trip point. After a 2 us pulse the carrier comes back slightly
weaker, so ENV returns a little under its level before the pulse. A sample with a low offset then
crosses REF only near the top of the envelope's rise, and the comparator, at a few millivolts of
overdrive, is slow to answer. Making the followers wider to cut the mismatch failed (the note on the
follower width).

## Fix
Three changes, each small:
- The offset follower's sink MS2 is 3.75 um wide (150 nA), which raises the density ratio of M2 to M1
  from 3 to 4.7 and the offset by about 15 mV. M2 keeps its size.
- CENV is 150 fF instead of 200 fF, so ENV falls 1.33 times faster and the fall pays less for the
  larger offset. The ripple on ENV, by estimate, stays near 1 mV.
- The comparator's tail and its steered hysteresis copies are scaled by 1.5 (note on the comparator
  hysteresis), which takes about 30 ns off each edge at small overdrive.

On a 1.2 V rail at tt with no carrier (ibias, por, envdet and hcomp alone) envdet draws 384 nA
against 328 nA before and hcomp 281 nA against 234 nA.

## Results
Demodulator bench, whole IP, schematic, ngspice user time of each run:

| corner  | power     | fall     | rise     | offset  | step    | bit errors | CPU   |
|---------|-----------|----------|----------|---------|---------|------------|-------|
| tt      | -10.7 dBm | 0.260 us | 0.248 us | 95.8 mV | 270 mV  | 0          | 399 s |
| tt      | -3 dBm    | 0.257 us | 0.244 us | 95.8 mV | 318 mV  | 0          | 516 s |
| ss_cold | -10.7 dBm | 0.357 us | 0.233 us | 140 mV  | 316 mV  | 0          | 475 s |
| ss_cold | -3 dBm    | 0.395 us | 0.184 us | 159 mV  | 358 mV  | 0          | 513 s |
| ff_hot  | -10.7 dBm | 0.213 us | 0.214 us | 71.4 mV | 183 mV  | 0          | 516 s |
| ff_hot  | -3 dBm    | 0.170 us | 0.247 us | 54.2 mV | 284 mV  | 0          | 567 s |

Mismatch samples at tt and -10.7 dBm were run from decks with the sign-off's model header and seeds
(the earlier sample 1 gave the same 0.513 us this way):

| sample | fall     | rise     | offset  | bit errors | CPU   |
|--------|----------|----------|---------|------------|-------|
| 1      | 0.243 us | 0.320 us | 67.8 mV | 0          | 472 s |
| 2      | 0.315 us | 0.378 us | 79.0 mV | 0          | 547 s |
| 3      | 0.249 us | 0.301 us | 82.6 mV | 0          | 495 s |
| 4      | 0.194 us | 0.225 us | 87.0 mV | 0          | 509 s |
| 5      | 0.229 us | 0.289 us | 66.4 mV | 0          | 499 s |
| 6      | 0.261 us | 0.276 us | 73.9 mV | 0          | 483 s |
| 7      | 0.234 us | 0.292 us | 73.2 mV | 0          | 385 s |
| 8      | 0.189 us | 0.268 us | 72.3 mV | 0          | 419 s |
| 9      | 0.288 us | 0.339 us | 91.4 mV | 0          | 338 s |

Sample 10 and the samples at -3 dBm were not run with these cells. The crossed corners and the system
bench, where a larger offset makes data-0's fall after the delimiter later, were not rerun either.
