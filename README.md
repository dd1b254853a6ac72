# ELARD

ELARD is a passive UHF RFID and wake-up radio front end on SKY130 (sky130A). It turns 860 to 960 MHz
power into a 1.2 to 1.8 V rail for a passive tag, clocks itself, holds the tag in reset until the rail is
good, and recovers the reader's ASK data. Its main figure is 1.2 V into 200 kOhm at -10.7 dBm available.

The rectifier is a six-stage charge pump of complementary-switch cells. In each cell the nMOS and pMOS
switch gates sit on floating batteries that a switched-capacitor bias charges from replicas, and a
diode-connected clamp of the switch's own type across each battery bleeds what is over its level, so each
switch is held just below threshold from both sides and no gate hangs on a pump capacitor. A current-starved ring clocks that bias,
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

Figures below come from runs of the named bench on the schematics (no block is drawn yet). Those marked
CI run are from one run of `.ci/run` in a clean clone of commit 4fba1e8 on an 8-core machine (2103 s in
all), the commit that put a clamp across every battery; this state keeps its circuits and benches. The
other figures are from `signoff sim` runs of the same benches on the same circuits, named in the table.
The corners are tt (1.5 V, 27 C), ss_cold (ss, 1.2 V, 0 C) and ff_hot (ff, 1.8 V, 70 C), where a bench
forces the rail. The row names are those of the specification's locked limits and of the project's own
rows in `signoff/elard.toml`. Only a SIGNOFF PASS of `signoff run` signs the design off, and this design
is not signed off: every unmet row stands in `signoff/pending` with its best figure.

| row | limit | figure | bench, corner (schematic) | state |
|---|---|---|---|---|
| pce_m5dbm | >= 15% | 20.7% / 19.4% tt 860 / 960 MHz; 22.7% / 20.5% ss_cold; 18.0% / 17.4% ff_hot | pce, every corner, 12 us, the last two PH1 periods (CI run) | met |
| pce_m5dbm_25 (stretch) | >= 25% | 20.7% / 19.4% tt | pce, tt (CI run) | missed |
| vout_sens | >= 1.2 V | 1.54 V tt; 1.68 V ss_cold; 1.36 V ff_hot; the rail starts at a value fixed for the load, the same at every corner, and each battery at its replica's level | pce, every corner (CI run) | met |
| vout_m13dbm (stretch) | >= 1.2 V | 1.30 V tt at -13 dBm | pce, tt (CI run) | met |
| pce_settled_m5dbm | <= 1 mV/us | largest drift of the rail and the batteries: 0.63 / 0.59 mV/us tt; 3.28 / 2.12 mV/us ss_cold; 1.06 / 0.83 mV/us ff_hot (the rail alone within 0.38 mV/us) | pce, every corner (CI run) | missed |
| pce_settled_sens | <= 1 mV/us | 1.91 mV/us tt; 1.75 mV/us ss_cold; 1.57 mV/us ff_hot (the rail alone within 0.20 mV/us) | pce, every corner (CI run) | missed |
| live_feed | >= 0.5 mV | least step of a battery across a PH2 at its level: 3.09 mV tt; 2.12 mV ss_cold; 1.73 mV ff_hot | livefeed, every corner (CI run) | met |
| live_feed_0v8 | >= 0.5 mV | 0.43 mV tt; -0.91 mV ss_cold; 0.46 mV ff_hot, on a 0.8 V rail | livefeed, every corner, 0.8 V (CI run) | missed |
| startup_time | <= 2.0 us | 0.948 us tt; 1.829 us ss_cold; 1.241 us ff_hot, on 2 pF with no load; with 200 kOhm on 2 pF the rail at ss_cold peaks at 1.13 V and falls back to 0.52 V (below) | startup, every corner (CI run) | met |
| startup_ring | >= 90% | 100% at every corner (a whole CLK period by 2.0 us) | startup, every corner (CI run) | met |
| bias_start | <= 1.0 us | 0.48 us worst (ss_cold, 1 us ramp) | biasstart, every corner (CI run) | met |
| bias_start_0v8 | <= 1.0 us | 0.66 us | biasstart, ss_cold, 0.8 V (CI run) | met |
| bias_restart_dip | <= 1.0 us | 0.54 us (dip to 0.5 V), 0.86 us (dip to 0.3 V) | biasdip, ss_cold (CI run) | met |
| bat_settle | <= 5 us | 10.2 us tt; 13.1 us ss_cold; 12.5 us ff_hot | batstart, every corner (CI run) | missed |
| ring_fclk | 1.2 to 4 MHz | 1.97 MHz tt, 1.41 MHz ss_cold, 3.25 MHz ff_hot | ring, every corner (CI run) | met |
| ring_swing_0v8 | >= 90% | 103% | ring, ss_cold, 0.8 V (CI run) | met |
| ring_phase_gap | >= 0 ns | 308 ns least (ff_hot) | ring, every corner (CI run) | met |
| lim_clamp | <= 1.95 V | 1.73 V tt; 1.86 V ss_cold; 1.56 V ff_hot | limit, every corner, 4 us (CI run) | met |
| lim_leak | <= 1 uA | 0.35 uA worst (ff_hot) | limleak, every corner (CI run) | met |
| lim_pm | >= 45 deg | 86.1 deg worst (ss_cold, 10 uA) | limloop, every corner (CI run) | met |
| device_stress | <= 1.95 V | 2.03 V tt, 2.15 V ss_cold, drain to gate of the ring oscillator's XMF1N2; 1.87 V ff_hot | limit, +5 dBm (CI run) | missed |
| demod_fall | <= 0.5 us | 0.20 to 0.40 us (worst ss_cold, -3 dBm) | demod, every corner, both powers (CI run) | met |
| demod_rise | <= 0.5 us | 0.17 to 0.24 us | demod, every corner, both powers (CI run) | met |
| demod_errors | 0 bits | 0 at every corner, both powers | demod (CI run) | met |
| demod_mismatch | 0 bits | 0 bit errors in 20 samples; at -10.7 dBm every fall within 0.22 to 0.38 us and every rise within 0.21 to 0.28 us | demod, tt, 10 samples at each power (CI run) | met |
| cmp_hyst_mismatch | >= 1 mV | 6.4 to 13.6 mV over 30 samples | trip, tt (CI run) | met |
| cmp_trip_hi, cmp_trip_lo | 0 to 20 mV, -20 to 0 mV | trip points 2.4 to 4.4 mV and -2.8 to -5.6 mV | trip, every corner, both common modes (CI run) | met |
| por_release | 0.8 to 1.15 V | 0.843 to 1.124 V on rails rising in 10 us and 1 ms (1.124 V ss_cold, 10 us ramp); a rail rising in 1 us releases at its top, 1.20 V ss_cold, 1.50 V tt, 1.80 V ff_hot; at ss, 0 C a rail rising to 1.8 V in 10 us releases at 1.205 V (crossed corners, below) | por, every corner, both ramps (CI run), and tramp = 1 us (signoff sim) | met at the locked corners |
| por_reassert | 0.3 to 0.7 V | 0.558 to 0.657 V on a rail falling in 200 us; at ss_cold a rail falling in 10, 30 or 50 us leaves the reset released all the way down | por, every corner (CI run), and tfall = 10, 30, 50 us (signoff sim) | met at the row's 200 us fall |
| por_hold | >= 1.0 us | 0.747 us tt, 1.077 us ss_cold, 0.525 us ff_hot, after a 10 ns rail step | porhold, every corner (CI run) | missed |
| por_release_mismatch | 0.8 to 1.15 V | every one of 60 samples inside, 0.828 to 1.106 V | por, tt, 30 samples a ramp (CI run) | met |
| iq_budget | <= 2.0 uA | 1.43 uA (ring 0.25, bias 0.09, demodulator 0.99, POR 0.09) | iq, tt, 1.2 V (CI run) | met |
| main_typ | 0 errors | 0 frame errors; every DOUT edge within 0.334 us; rail minimum 0.906 V, +209 mV back after the delimiter | system, tt (CI run) | met |
| main_all | 0 errors | 0 at every corner; rail minimum 0.906 V tt, 0.862 V ss_cold, 0.905 V ff_hot | system, every corner (CI run) | met |

The system bench starts physically: the rail at 1.2 V, the stage nodes at their shares, every battery
and flying capacitor empty and each switch gate on its own source (`bench/railstart.inc`). It ends 1 us
after RTcal; the whole preamble with TRcal is `make preamble`, outside CI. The frame is received with
no error at every corner. At ss_cold the rail ends the frame 136 mV below where it stood when the
delimiter fell (+209 mV at tt, +109 mV at ff_hot; pending keys rail_low_state and rail_return). The
envelope detector's followers draw from a native cascode whose gate is clamped, which keeps the input
follower under 1.95 V at +5 dBm and holds the ENV - REF offset at CW at 83 mV or more (design notes on
the input stress and the rise under mismatch). REF's bypass still ends at POR_N, because the rectifier
bias makes no ready signal yet. Three charge-up designs were built and run but not landed, and their
sources are not kept: a both-way replica-diode bias, a ready count with a charge-up clock and kick
capacitors released at POR (design notes on each). None met bat_settle at every corner, and the last
slowed the start-up at ss_cold past 2 us.

The start-up row is judged on 2 pF with no load. The startup deck with 200 kOhm added across its 2 pF
(ngspice on a copy of the deck at ss_cold, every node from zero, -10.7 dBm, 915 MHz, 15 us at a 1/20
period step, 597 s of CPU) reaches 1.13 V near 4.8 us and then falls to 0.52 V by 13 us, where it stays
(design note on the start into a load). No bench shows the start into a load on the storage
capacitance of the operating conditions (at least 330 pF).

Crossed corners (ss cold on a 1.8 V rail, ff hot on a 1.2 V rail, sf, fs, and the opposite resistor and
capacitor corners) are recorded in `doc/crossed_corners.rst`. The limiter, ibias, comparator and
demodulator hold there. The POR's re-assert at fs on a 1.2 V rail was mended and is held in CI by
`signoff/elard_mended.toml`; the ring's clock, the POR's release at ss on a 1.8 V rail (1.205 V) and
the battery charge-up miss rows that stand in the pending list. On the clamped bias PCE and the output
meet their rows at every crossing, but at sf on a 1.2 V rail the rail dips to 0.95 V in the first
microsecond of the pce run and has not settled by its end, and the live feed at fs is 0.456 mV
(design note on the sf dip).

The model, the logic, the flow and the drawn rectifier are not built yet; their rows stand in
`signoff/pending`. CI prints the wall time of the sign-off run and the ngspice user time of every run.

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
and ten whole-IP PCE runs on today's cells: a clean-clone `.ci/run` of commit 4fba1e8 took 35 minutes on
8 cores (247 CPU-min), within the project's budget of 75 minutes; the pending key cpu_budget gives the
figures.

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
