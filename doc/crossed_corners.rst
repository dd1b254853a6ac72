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
envelope detector's shortest bench is the whole-IP demod run, and it was not
run at these corners.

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
bat_settle      at most 5 us               8.5 to 17.8 us,          missed
                                           worst ss_rc_low
bias_start      at most 1 us, 1 us ramp    0.46 us, ss_cold_1v8     met
por_release     0.8 to 1.15 V, 10 us ramp  1.213 V, ss_cold_1v8     missed
por_reassert    0.3 to 0.7 V               0.746 V, fs_1v2          missed
cmp_hyst        at least 1 mV              7.0 mV, fs_1v2           met
==============  =========================  =======================  ===========

3. Cases not mended
===================

None of the failing cases is mended yet, so each stands in the project's
pending list. The ring's clock leaves its 1.2 to 4.0 MHz row at three
crossings. The decoder counters are sized for 1 to 6 MHz, so only the slow
end (1.05 MHz at ss, 0 C on a 1.8 V rail) reaches past what the logic
accepts. The batteries miss their 5 us at every crossing, as they do at the
locked corners with this bias. The POR releases at 1.213 V at ss, 0 C when the
rail ramps to 1.8 V in 10 us, because the faster ramp outruns its delay
capacitor. At fs on a 1.2 V rail the reset re-asserts at 0.746 V, above its
0.7 V row. The comparator's rising delay at 20 mV of overdrive is 387 ns at
sf, the slowest of the crossings, against 172 to 272 ns at the others.
