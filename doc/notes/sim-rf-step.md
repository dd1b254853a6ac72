# Simulation: RF step and the cost of a microsecond of carrier

## Failure
The whole CI took 724 CPU-min and 115 of its 120 minutes on 8 cores. Every RF
bench ran at a 1/30 or 1/40 period step, and the 41.5 us system run alone took
about 50 CPU-min a corner.

## Cause
Each RF step evaluates every MOSFET of the whole IP, about three Newton
iterations a step. A profile of the system deck at tt (0.3 us, 1/20 step,
`rusage all`) gave 5503 time points and 16899 iterations, with 74% of the time
in the device load and 11% in the matrix factorisation. The cost is set by the
number of steps and the number of MOSFETs (268 in the first circuit), so the
cost of a microsecond is close to proportional to 1/step.

## Fix
The pce deck at tt, -5 dBm, 860 MHz, 20 kOhm, 6 us of carrier, from the preset
start of the first circuit, was run once at each maximum step (ngspice user
time on this machine, other runs sharing it):

| step        | pce_pct  | against 1/40 | user time |
|-------------|----------|--------------|-----------|
| 1/40 period | 21.587%  | reference    | 1309 s    |
| 1/20 period | 21.523%  | -0.06 points | 690 s     |
| 1/15 period | 21.326%  | -0.26 points | 591 s     |
| 1/10 period | 20.872%  | -0.72 points | 433 s     |

The 1/20 run, made through `signoff sim` at tt, is the machine's yardstick:
690 s of user time (712 s on the machine of the first circuit's CI). Every RF
deck now takes its maximum step from `rf_step` in `bench/rfsrc.inc`, 1/20 of
the carrier period. The first 1.5 us of the system deck from its start cost
315, 216, 137, 100 and 72 s at 1/40, 1/30, 1/20, 1/15 and 1/10, with the rail
at 1.5 us within 0.2 mV across all five.

Two other levers were tried and dropped. Device bypass (`bypass=1`) cut the
load time by about 15%, but the same pce run then lost the bias clock (no whole
PH1 period after 1 us), so it is not used. A looser `reltol` of 2e-3 left the
number of iterations unchanged (16777 against 16899).

The remaining levers are fewer MOSFETs on the whole IP and shorter runs. Each
deck writes its own ngspice user time (`tools/ngspice_cpu.sh`), and
`make cputime`, which CI runs, prints the sum for each bench.

Under the load of a whole sign-off run (eight ngspice runs on the eight cores
of this machine) every run takes about 1.5 times the user time that it takes
alone: the pce runs at 1/20 took 1000 to 1130 s against 690 s for the
yardstick. The demod runs at 1/10 took 490 to 600 s for 6 us of carrier. At
1/10 ngspice needs more Newton iterations a step, so a halving of the step
count saves only about 40%: 2 us of the demod deck at 1/10 cost about the same
on the first-cut and the current cells (190 and 154 s).

The 1/10 step of the timing benches was checked on the demod delays only (tt,
-10.7 dBm: 0.282 and 0.326 us against 0.273 and 0.314 us at 1/20) and on the
iq figure (1.231 uA against 1.232 uA at the first circuit's 1/30 step). The
system bench at 1/10 has not been compared with a finer step: its one run at
1/20 on these cells was stopped before the end to free the machine.

The Newton iterations were profiled once more on the first 0.3 us of the demod
deck (tt, -10.7 dBm, the run folder of a `signoff sim` run repeated by ngspice
with `rusage all`, five copies sharing the machine). The carrier alone accounts
for 1.5 of the 3.6 iterations a step:

| variant                       | time points | iterations | per point |
|-------------------------------|-------------|------------|-----------|
| 1/10 period step (as landed)  | 2755        | 9841       | 3.57      |
| carrier off                   | 2750        | 5569       | 2.02      |
| abstol 1e-10                  | 2755        | 9841       | 3.57      |
| vntol 1e-5                    | 2755        | 9664       | 3.51      |
| method gear                   | 4769        | 16117      | 3.38      |
| 1/7 period maximum step       | 2966        | 10351      | 3.49      |
| 1/15 period step              | 4127        | 13561      | 3.29      |
| 1/20 period step              | 5500        | 17101      | 3.11      |

At a 1/7 maximum the truncation-error control already takes steps shorter than
1/10 of a period, so a coarser maximum step saves nothing, and no tolerance
changes the count. Two iterations a point is the least that ngspice takes, and
the device load is 78% of the time, so the cost of a microsecond of carrier
follows the number of MOSFETs.

The ring's divider and phase logic were then redrawn with true single-phase
clock flops and static NOR phases (109 MOSFETs to 69), and the POR's detector
stacks became single devices (39 to 36), so the IP holds 317 MOSFETs against
360. The yardstick on these cells gave 21.539% in 717 s of user time, with
three other whole-IP runs sharing the machine (`signoff sim`, pce, tt, -5 dBm,
860 MHz, 20 kOhm); the same load makes the comparison with the 690 s above
uncertain by more than the 12% that the device count predicts.
