# ELARD

ELARD is a passive UHF RFID and wake-up radio front end on SKY130 (sky130A). It turns 860 to 960 MHz
power into a 1.2 to 1.8 V rail for a passive tag, clocks itself, holds the tag in reset until the rail is
good, and recovers the reader's ASK data. Its main figure is 1.2 V into 200 kOhm at -10.7 dBm available.

The rectifier is a six-stage charge pump of complementary-switch cells. In each cell the nMOS and pMOS
switch gates sit on floating batteries that a switched-capacitor bias charges from replicas, so each switch
is held just below threshold and no gate hangs on a pump capacitor. A current-starved ring clocks that bias,
a shunt limiter caps the rail, a source-follower envelope detector and a hysteretic comparator recover the
ASK envelope, and a power-on reset holds the tag until the rail is good.

## 1. Block diagram

```
 50 ohm --- L-match ---+--- RF ---------------------------------------------+
 (bench)  (off-core L) |                                                    |
             +---------+------------+                          +------------+-----------+
             | rect_array           |-- VDD --+----------------| envdet --> hcomp       |-- DOUT
             | 6 rect_cell, SC bias |         |                +-------------^----------+
             +----^----------^------+         |                              | POR_N
                  | PH1 PH2 PH1B PH2B         +-- limiter                    |
             +----+----------+------+         +-- ibias: IB_RING IB_ENV IB_CMP IB_REC
             | ring_osc, /4, phases |-- CLK   +-- por -------------> POR_N
             +----------------------+         +-- tag load (200 kOhm || C_L)
```

| cell | form | ports |
|---|---|---|
| rect_array | xschem | RF VDD VSS PH1 PH2 PH1B PH2B IB_REC |
| ring_osc | xschem | VDD VSS IB PH1 PH2 PH1B PH2B CLK |
| ibias | xschem | VDD VSS IB_RING IB_ENV IB_CMP IB_REC |
| limiter | xschem | VDD VSS |
| envdet | xschem | RF VDD VSS IB POR_N RDY ENV REF |
| hcomp | xschem | VDD VSS IB INP INN OUT |
| por | xschem | VDD VSS POR_N |
| demod | SPICE (`spice/demod.spice`) | RF VDD VSS IB_ENV IB_CMP POR_N RDY DOUT |
| elard_fe | SPICE (`spice/elard_fe.spice`) | RF VDD VSS POR_N CLK DOUT |

## 2. Results

Figures below come from runs of the named bench on the schematics (no block is drawn yet). The
system and batstart figures are from `signoff sim` runs on the current cells; every other figure is
from a run of `.ci/run` in a clean clone of the cells as they are now, whose system and batstart runs
had not finished when these figures were taken, so its verdict line was not seen. The corners are tt
(1.5 V, 27 C), ss_cold (ss, 1.2 V, 0 C) and ff_hot (ff, 1.8 V, 70 C), where a bench forces the rail. The row names are those of the specification's
locked limits and of the project's own rows in `signoff/elard.toml`. Only a SIGNOFF PASS of
`signoff run` signs the design off, and this design is not signed off: every unmet row stands in
`signoff/pending` with its best figure.

| row | limit | figure | bench, corner (schematic) | state |
|---|---|---|---|---|
| pce_m5dbm | >= 15% | 21.5% / 19.9% tt 860 / 960 MHz; 22.9% / 20.8% ss_cold; 18.6% / 17.3% ff_hot | pce, every corner | met |
| vout_sens | >= 1.2 V | 1.54 V tt; 1.68 V ss_cold; 1.35 V ff_hot; rail and batteries start preset near 1.6 V (see rail_low_state below) | pce | met on its bench |
| startup_time | <= 2.0 us | 0.99 us tt; 1.96 us ss_cold; 1.20 us ff_hot | startup, every corner | met |
| startup_ring | >= 90% | 100% at every corner (a whole CLK period by 2.0 us) | startup, every corner | met |
| bias_start | <= 1.0 us | 0.48 us worst (ss_cold, 1 us ramp) | biasstart, every corner | met |
| lim_clamp | <= 1.95 V | 1.73 V tt; 1.86 V ss_cold; 1.56 V ff_hot | limit, every corner | met |
| lim_leak | <= 1 uA | 0.35 uA worst (ff_hot) | limleak, every corner | met |
| lim_pm | >= 45 deg | 86 deg worst | limloop, every corner, 10 uA to 2 mA | met |
| demod_fall | <= 0.5 us | 0.17 to 0.41 us (worst ss_cold, -3 dBm) | demod, every corner, both powers | met |
| demod_rise | <= 0.5 us | 0.26 to 0.30 us | demod, every corner, both powers | met |
| demod_mismatch | 0 bits | 0 bit errors in 10 samples at each power | demod, tt | met |
| por_release | 0.8 to 1.15 V | 0.82 to 1.13 V (1.13 V ss_cold, 10 us ramp) | por, every corner, 10 us and 1 ms ramps | met |
| por_reassert | 0.3 to 0.7 V | 0.59 to 0.64 V | por, every corner | met |
| iq_budget | <= 2.0 uA | 1.24 uA (ring 0.34, bias 0.09, demodulator 0.74, POR 0.07) | iq, tt, 1.2 V | met |
| main_typ | 0 errors | 0 frame errors; DOUT within 0.29 us of each edge; rail minimum 0.885 V | system, tt | met |
| main_all | 0 errors | 0 tt; 5 ss_cold (rail down to 0.58 V); 5 ff_hot (rail down to 0.51 V, one fall of POR_N) | system, every corner | missed at ss_cold and ff_hot |
| bias_start_0v8 | <= 1.0 us | 0.69 us | biasstart, ss_cold, 0.8 V | met |
| ring_swing_0v8 | >= 90% | 102.7% | ring, ss_cold, 0.8 V | met |
| ring_fclk | 1.2 to 4 MHz | 1.41 to 3.25 MHz | ring, every corner | met |
| bat_settle | <= 5 us | 8.4 us | batstart, tt | missed |

![system bench at tt](doc/img/system_tt.png)

The system bench at tt (plot above, made by `tools/plot_frame.gp` from that run) shows the open fault
in the rail: from 1.2 V with empty batteries it falls to 0.885 V in the delimiter and then stays near
0.99 V between pulses, and at ss_cold and ff_hot it falls through the whole run. A CW run from the
same start at tt (a scratch copy of the system bench with the envelope held at 1, 30 us, signoff sim)
climbs from 1.11 V at 4 us to 1.44 V at 30 us, still rising, towards the 1.54 V that vout_sens
reports; in the system run, once the rail has fallen near 1.0 V, it does not climb again within the
run. It stands in `signoff/pending` as rail_low_state.

The model, the logic, the flow and the drawn rectifier are not built yet; their rows stand in
`signoff/pending`. The last whole `signoff run` and the CPU time of each bench are printed by CI.

## 3. Use

The project needs the sign-off tool `signoff`, with ngspice 45, xschem and the sky130A kit under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that
every failing item stands in `signoff/pending`.

```
make          # netlists the schematics and runs the main job: the system bench at tt
make test     # measurement tests, then signoff run signoff/elard.toml, whole
```

`.ci/run` installs what is missing and calls `make test`, which ends by printing the wall time of the
sign-off run and, through `make cputime`, the ngspice user time of every bench run (each deck writes its
own). Two longer jobs run outside CI and their results are recorded in `doc/`:

```
make preamble # the whole Gen2 preamble with TRcal at tt (about 100 CPU-min)
make crossed  # each block's shortest bench at the crossed corners (doc/crossed_corners.rst)
```

The specification aims at a CI of 30 minutes. That is not reachable with three whole-circuit frame runs
on today's cells, and CI is over its budget of 40 minutes on 8 cores as well: the pending key cpu_budget
gives the measured figures.

## 4. Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | upper levels, by hand |
| `bench/` | ngspice benches, the RF source and the L-match |
| `measure/` | PCE, start-up and frame measurements (product code) |
| `tests/` | measurement tests and their cases |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `crossed/` | configuration of the crossed corners, run outside CI |
| `doc/` | design review table, design notes, datasheet, plots (`doc/img`) |
| `tools/` | CPU record of each deck and its sum; the plot generator |
