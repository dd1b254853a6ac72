=====================================
ELARD crossed corners
=====================================

1. Corners
==========

The locked corners pair slow transistors with a low rail and cold, and fast
transistors with a high rail and hot. The specification's ranges also allow
the crossings below, which ``make crossed`` runs from
``crossed/elard_crossed.toml``, outside CI. Each block's shortest bench runs
once at each of them, on the schematics.

=============  =======  ======  ======  ==================
Corner         Process  Rail    Temp    Resistors, caps
=============  =======  ======  ======  ==================
ss_cold_1v8    ss       1.8 V   0 C     high
ff_hot_1v2     ff       1.2 V   70 C    low
sf_1v2         sf       1.2 V   27 C    typical
fs_1v2         fs       1.2 V   27 C    typical
ss_rc_low      ss       1.2 V   0 C     low
ff_rc_high     ff       1.8 V   70 C    high
=============  =======  ======  ======  ==================

2. Results
==========

The table gives the worst figure of each row over the six corners and where
it occurs. Every figure comes from ``signoff sim crossed/elard_crossed.toml``
on the schematics of the cells as landed with this record (the first-cut
rectifier bias, ring and POR, the re-armed ibias and the comparator with the
steered hysteresis current). The ring, battery and limiter
runs were made before the re-armed ibias landed, on the first-cut ibias. The
envelope detector's shortest bench is the whole-IP demod run, on the same
cells as the other rows, with RDY still tied to POR_N. The POR rows were run
again on the POR with single-device detector stacks and low-Vt latch
pull-downs. The ring's divider and phases were redrawn after these runs; its
oscillator and clock buffer, which set the frequencies below, were not. The
rectifier, battery and demodulator rows were run again on the clamped
rectifier bias, and the table gives those figures (section 4).

==============  =========================  =======================  ===========
Row             Limit                      Worst figure             State
==============  =========================  =======================  ===========
lim_leak        at most 1 uA at 1.2 V      0.434 uA, ff_rc_high     met
lim_pm          at least 45 deg            85.8 deg, ss_rc_low      met
ring_fclk       1.2 to 4.0 MHz             1.05 MHz, ss_cold_1v8;   missed
                                           4.26 MHz, ff_hot_1v2;
                                           4.75 MHz, fs_1v2
ring_swing      at least 90%               100.6%, sf_1v2           met
ring_phase_gap  at least 0 ns              209 ns, fs_1v2           met
bat_settle      at most 5 us               8.2 to 13.9 us,          missed
                                           worst fs_1v2
live_feed       at least 0.5 mV            0.456 mV, fs_1v2         missed
pce_960         at least 15%               17.3%, ff_rc_high        met
vout_sens       at least 1.2 V             1.334 V, ff_rc_high      met
pce_settled_*   at most 1 mV/us            43.9 mV/us, sf_1v2,      missed
                                           -10.7 dBm
bias_start      at most 1 us, 1 us ramp    0.46 us, ss_cold_1v8     met
por_release     0.8 to 1.15 V, 10 us ramp  1.205 V, ss_cold_1v8     missed
por_reassert    0.3 to 0.7 V               0.694 V, fs_1v2          mended
cmp_hyst        at least 1 mV              7.0 mV, fs_1v2           met
demod_fall      at most 0.5 us, -10.7 and  0.370 us, sf_1v2,        met
                -3 dBm                     -3 dBm
demod_rise      at most 0.5 us, -10.7 and  0.311 us, sf_1v2,        met
                -3 dBm                     -10.7 dBm
==============  =========================  =======================  ===========

2.1 Demodulator
---------------

The demod bench ramps the rail to the corner's vdd in 0.5 us from a bench
source, lets the real POR release REF, and sends one 2 us pulse of 80% depth
whose falling edge starts at 3.0 us. Each delay runs from the 10% point of
its envelope edge, and a delay over 0.5 us, a missing or extra DOUT edge or a
release of REF after the pulse counts as a bit error. The table below gives
every run, each made by ``signoff sim crossed/elard_crossed.toml demod
--corner CORNER --at prf_dbm=POWER -j 1`` on the schematics, with the ngspice
user time of the run while two to four other runs shared the machine.

===========  =======  =======  =====  =====  ======  =====  ======  ====  ===
Corner       Power    Release  Fall   Rise   Offset  Step   Errors  CPU   Run
             (dBm)    (us)     (us)   (us)   (mV)    (mV)           (s)
===========  =======  =======  =====  =====  ======  =====  ======  ====  ===
ss_cold_1v8  -10.7    2.171    0.287  0.311  81.1    320.5  0       527   1
ff_hot_1v2   -10.7    1.306    0.206  0.347  32.3    204.4  0       542   2
sf_1v2       -10.7    1.858    0.451  0.396  89.0    293.6  0       518   3
fs_1v2       -10.7    1.673    0.226  0.254  79.0    262.7  0       597   4
ss_rc_low    -10.7    1.877    0.284  0.255  111.7   307.3  0       488   5
ff_rc_high   -10.7    1.352    0.265  0.326  53.9    197.3  0       573   6
ss_cold_1v8  -3       2.170    0.307  0.278  85.0    354.0  0       569   7
ff_hot_1v2   -3       1.306    0.200  0.317  41.4    296.3  0       622   8
sf_1v2       -3       1.858    0.479  0.360  99.7    341.2  0       574   9
fs_1v2       -3       1.673    0.239  0.248  88.6    330.9  0       669   10
ss_rc_low    -3       1.880    0.304  0.211  119.2   357.6  0       531   11
ff_rc_high   -3       1.352    0.241  0.352  49.2    295.3  0       718   12
===========  =======  =======  =====  =====  ======  =====  ======  ====  ===

Offset is ENV less REF just before the falling edge, and step is the fall of
ENV over the pulse. Run N is the output folder ``build/crossed-dem-N`` of that
command.

3. Cases not mended
===================

One failing case is mended: at fs on a 1.2 V rail the reset re-asserted at
0.746 V, above its 0.7 V row, because pMOS leakage outgrew the latch's
standard-Vt pull-downs. With low-Vt pull-downs it re-asserts at 0.694 V (10 us
ramp) and 0.69 V (1 ms ramp), and ``signoff/elard_mended.toml`` holds that
case in CI at its crossing. Each case below that is not mended stands in the
project's pending list. The ring's clock leaves its 1.2 to 4.0 MHz row at three
crossings. The decoder counters are sized for 1 to 6 MHz, so only the slow
end (1.05 MHz at ss, 0 C on a 1.8 V rail) reaches past what the logic
accepts. The batteries miss their 5 us at every crossing, as they do at the
locked corners with this bias. The POR releases at 1.205 V at ss, 0 C when the
rail ramps to 1.8 V in 10 us (1.213 V before the detector's single-device
stacks), because the hold of at least 1 us adds 0.18 V at that slope. The comparator's rising delay at 20 mV of overdrive is 387 ns at
sf, the slowest of the crossings, against 172 to 272 ns at the others.

The demodulator meets both delays at both powers at every crossing, with no
bit error, and REF leaves its bypass 1.31 to 2.17 us into the run, at least
0.8 us before the pulse. Two figures sit close to their limits. At sf on a
1.2 V rail the fall delay is 0.451 us at -10.7 dBm and 0.479 us at -3 dBm,
against 0.15 to 0.40 us at the locked corners. A rerun of the -3 dBm case
with the detector nodes saved (the same deck with more saved nodes, the same
figures) splits it into 0.24 us for ENV to fall through the 100 mV offset to
REF and 0.24 us for the comparator, which is slowest at sf. The offset grows
with the carrier, so the stronger carrier gives the longer fall. The 21 ns
left is about twice the 9 to 12 ns by which the 1/10 step reads delays late
against 1/20, and the mismatch runs are made at tt only, so this crossing is
the first where a mismatch sample would miss. At ff, 70 C on a 1.2 V rail the
ENV to REF offset at CW is 32 mV at -10.7 dBm and 41 mV at -3 dBm, below the
43 to 49 mV of hysteresis plus five sigma of comparator offset that the
design review asks for. That is the small offset of the pending list at
ff_hot, and it waits on RDY as well.

The demod figures above were made on the envelope detector before its
followers were given a native cascode, a smaller ENV capacitance and a larger
offset current, and before the comparator's tail and hysteresis currents were
scaled by 1.5. The demod and trip benches were run again at the six crossings
on the cascoded detector (``signoff sim crossed/elard_crossed.toml demod
trip``, schematic, nominal runs). The table gives the figures.

============  =========  ========  ========  ==========  ==========
Crossing      Power      Fall      Rise      ENV - REF   Bit errors
============  =========  ========  ========  ==========  ==========
ss_cold_1v8   -10.7 dBm  0.281 us  0.230 us  124 mV      0
ss_cold_1v8   -3 dBm     0.294 us  0.193 us  125 mV      0
ff_hot_1v2    -10.7 dBm  0.206 us  0.256 us  65 mV       0
ff_hot_1v2    -3 dBm     0.186 us  0.262 us  70 mV       0
sf_1v2        -10.7 dBm  0.357 us  0.310 us  89 mV       0
sf_1v2        -3 dBm     0.370 us  0.277 us  91 mV       0
fs_1v2        -10.7 dBm  0.213 us  0.203 us  99 mV       0
fs_1v2        -3 dBm     0.225 us  0.206 us  108 mV      0
ss_rc_low     -10.7 dBm  0.278 us  0.194 us  160 mV      0
ss_rc_low     -3 dBm     0.295 us  0.151 us  163 mV      0
ff_rc_high    -10.7 dBm  0.266 us  0.250 us  77 mV       0
ff_rc_high    -3 dBm     0.244 us  0.252 us  74 mV       0
============  =========  ========  ========  ==========  ==========

The slowest fall is now 0.370 us at sf (0.479 us before), and the smallest
offset at CW is 65 mV at ff, 70 C on a 1.2 V rail (32 mV before), above the
43 to 49 mV of hysteresis plus five sigma of comparator offset. The
comparator's hysteresis is 6.9 to 10.9 mV at the crossings (trip, nominal).

Six further attempts on the POR's release at ss, 0 C on a 1.8 V rail are
recorded in the design note on the crossed release. A hold timer started by
the detector brought the release to 1.020 V with every POR release in range,
but it draws its charge while the rail rises and pushed the start-up at
ss_cold to 2.110 us, so it was not taken.

4. Clamped rectifier bias
=========================

With a clamp across every battery the rectifier's benches were run again at
the six crossings: ``signoff sim crossed/elard_crossed.toml pce demod
livefeed batstart -j 8`` on the schematics of commit 4fba1e8, nominal runs.
The pce runs read no corner from the rail, so ss_cold_1v8 and ff_hot_1v2
give the figures of the locked ss_cold and ff_hot. Settle is the largest
drift of the rail and of any battery over the last two PH1 periods of the
12 us run.

============  =========  =========  =========  ==========  ==========  =========
Crossing      PCE -5     Settle -5  Output     Settle      Live feed   Batteries
              dBm,       dBm        -10.7 dBm  -10.7 dBm   (least      at 90%
              960 MHz    (mV/us)    (V)        (mV/us)     step, mV)   (us)
============  =========  =========  =========  ==========  ==========  =========
ss_cold_1v8   20.5%      2.12       1.679      1.75        3.60        13.3
ff_hot_1v2    17.4%      0.83       1.355      1.57        0.54        12.4
sf_1v2        18.8%      1.30       1.460      43.9        1.39        8.2
fs_1v2        18.5%      0.84       1.520      0.82        0.46        13.9
ss_rc_low     20.8%      1.72       1.698      1.60        2.52        10.3
ff_rc_high    17.3%      0.75       1.334      2.87        0.79        9.4
============  =========  =========  =========  ==========  ==========  =========

PCE and the output meet their rows at every crossing. Four rows fail:
pce_settled_sens, pce_settled_960, live_feed and bat_settle.
At sf on a 1.2 V rail, -10.7 dBm into 200 kOhm, the rail falls from 1.47
to 0.95 V between 0.63 and 1.0 us into the run, as the pMOS bus steps from
0.49 to 0.72 V and the nMOS batteries of stages 2 to 6 fall to 0.04 to
0.08 V; the batteries then climb back for the rest of the run, and over its
last two PH1 periods the rail still moves 43.9 mV/us and the batteries
25 mV/us, though the output reads 1.46 V. The cause is not traced. The live
feed at fs on a 1.2 V rail is 0.456 mV at the stage-2 pMOS battery, under
its 0.5 mV row, and the batteries take 8.2 to 13.9 us at every crossing, as
at the locked corners. The batteries' settle misses 1 mV/us at every
crossing but fs, as at the locked corners. None is mended; each stands in
the pending list.

The demodulator meets both delays at both powers at every crossing with no
bit error on the clamped bias:

============  =========  ========  ========  ==========  ==========
Crossing      Power      Fall      Rise      ENV - REF   Bit errors
============  =========  ========  ========  ==========  ==========
ss_cold_1v8   -10.7 dBm  0.292 us  0.236 us  134 mV      0
ss_cold_1v8   -3 dBm     0.290 us  0.196 us  115 mV      0
ff_hot_1v2    -10.7 dBm  0.225 us  0.222 us  74 mV       0
ff_hot_1v2    -3 dBm     0.203 us  0.230 us  78 mV       0
sf_1v2        -10.7 dBm  0.357 us  0.311 us  88 mV       0
sf_1v2        -3 dBm     0.370 us  0.280 us  90 mV       0
fs_1v2        -10.7 dBm  0.218 us  0.180 us  99 mV       0
fs_1v2        -3 dBm     0.226 us  0.175 us  111 mV      0
ss_rc_low     -10.7 dBm  0.286 us  0.187 us  168 mV      0
ss_rc_low     -3 dBm     0.310 us  0.133 us  179 mV      0
ff_rc_high    -10.7 dBm  0.277 us  0.199 us  90 mV       0
ff_rc_high    -3 dBm     0.269 us  0.219 us  97 mV       0
============  =========  ========  ========  ==========  ==========
