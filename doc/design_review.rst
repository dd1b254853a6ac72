=====================================
ELARD design review
=====================================

1. Review of the plan
=====================

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases through the plan by hand and reported only faults
they could show. A second reading of the plan later added three cases (S1 to
S3). Each finding and the run of this project that covers it are listed in the
table below. Severity is fatal (the specification cannot be met), serious (a row
or the main function fails in a case the specification covers) or minor.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - End-stage batteries would sit outside the rails: at 1.2 V and 0.2 V a
       stage the stage-6 nMOS gate needs about 1.45 V and the stage-1 pMOS gate
       about -0.35 V, out of reach of a switched-capacitor resistor fed from a
       DC node.
     - fatal
     - Batteries charged by flying capacitors, across a replica on PH1 and
       across the battery on PH2; pMOS switches with their well on nodes above
       VDD, deep-n-well nMOS on nodes below VSS.
     - ``pce`` prints every battery voltage against its replica's target, at
       every corner.
   * - R2
     - Phase drivers of 0.25 pF a net at 2 MHz draw 2.4 uA, over the 2 uA of
       all blocks; 20 nA packets ripple the gates by 0.06 to 0.2 V; a 0.11 us
       PCE window is a fifth of a ring period.
     - fatal
     - Bias clocked at CLK/4, at most 40 fF a phase net; Cb at least 0.2 pF;
       PCE averaged over whole bias-clock periods.
     - ``iq`` prints each block's share (row iq_budget); ``pce`` averages
       between PH1 rises in the measurement code and prints the drift.
   * - R3
     - A match tuned at sensitivity delivers a third of the power at -5 dBm
       into 20 kOhm: PCE at most 10.6 to 14% at 960 MHz.
     - fatal
     - One match tuned at 915 MHz, tt, for the geometric mean of the two input
       resistances; input capacitance at most 0.9 pF.
     - Rows pce_m5dbm and vout_sens at every corner with the one
       ``bench/lmatch.inc``; the tuning is recorded in the design notes.
   * - R4
     - A sense stack of three or four thin units moves 0.3 to 0.4 V from
       ff_hot to ss_cold, so the clamp lands at 2.0 to 2.3 V.
     - fatal
     - At most two thresholds in series; shunt sized for 1.6 mA near threshold
       at ss_cold; knee at 1.25 V or above at ff_hot.
     - Rows lim_clamp, lim_leak and lim_pm at every corner.
   * - R5
     - With a 20 us reference starting at 0 V, REF reaches 8 to 35% of its
       final value by the first pulses and both data-0 pulses are missed.
     - serious
     - REF's resistor bypassed while POR_N is low, so REF leaves reset
       settled; the demodulator bench uses the real POR on a ramped rail.
     - Rows main_typ, main_all and the demod rows.
   * - R6
     - A two-threshold release moves -2 to -3.2 mV/K: 0.73 to 0.80 V at
       ff_hot, 1.13 to 1.18 V at ss_cold.
     - serious
     - PTAT term against the thresholds, at most 1 mV/K; re-assert below
       0.7 V checked the same way.
     - Row por_release at both ramps and every corner; project row
       por_reassert.
   * - R7
     - A 12.5 us delimiter on 100 pF takes the rail to 0.5 V at ss_cold, so
       every command resets the tag while a bench of 2 us pulses passes.
     - serious
     - Tag storage of at least 330 pF, stated in the datasheet; the system
       bench receives a Gen2 preamble from a 1.2 V rail.
     - ``system`` (rows main_typ and main_all) prints vrail_min_v and counts
       every fall of POR_N.
   * - R8
     - At the -5 dBm pass point the rail is near 0.97 V; a self-biased
       reference at ss_cold needs about 1 V, and if ibias or the ring stops the
       batteries drain and the pump falls back to its unbiased state.
     - serious
     - ibias, ring, switched-capacitor switches and demodulator work from a
       0.8 V rail at ss_cold.
     - Project rows bias_start_0v8 and ring_swing_0v8 at ss_cold; ``pce``
       prints the PH1 frequency and the battery voltages.
   * - R9
     - The planned runs add to about 230 CPU-min, over the CI budget.
     - serious
     - Demodulator deck of at most 6 us with one pulse; faults aimed at short
       benches; whole CI at most 200 CPU-min.
     - CI prints the time of each bench run (``make cputime``).
   * - S1
     - Replicas at a few nA cannot charge twelve batteries of 0.2 pF in 5 us
       (about 1.2 pC, 110 to 130 us at 5 nA); the pce bench presets the
       batteries and hides it.
     - serious
     - Each replica drives its battery bus through a source follower that
       gives microamperes when a flying capacitor pulls the bus; follower
       copies 20 times larger are switched in for about 8 us after power-up.
       Still open: three recorded attempts gave 14.4, 10.3 and 7.5 us
       against 5 us; the current cells give 8.4 us (batstart, tt, signoff
       sim, schematic).
     - ``batstart`` from empty batteries (project row bat_settle); ``system``
       starts with empty batteries.
   * - S2
     - The demodulator reference is set while the rectifier is unbiased; the
       RF peak falls from about 0.58 V to 0.39 V once the batteries charge, a
       drop larger than the ENV - REF offset, so DOUT falls with no
       modulation.
     - serious
     - REF's bypass is released by its own delay after POR_N, the offset
       grows with the carrier, and REF leaks down at about 6.6 mV/us, so it
       follows a carrier that weakens as the batteries charge or as the rail
       recharges. The system bench at tt, from empty batteries, gives no frame
       error (signoff sim, schematic).
     - ``demod`` from a ramped rail with the real POR; ``system`` from empty
       batteries.
   * - S3
     - A clock buffer that rests high follows the rail from zero and scores a
       full swing at start-up, and a first edge late in the run counts.
     - serious
     - The swing counts only over a whole CLK period, measured against the
       instantaneous rail, that ends by 2.0 us; otherwise it is 0.
     - ``measure/startup.tcl`` with its tests (a stuck-high clock, a late
       first edge and a half-swing clock all score 0).

2. Findings on the design
=========================

The design runs found the faults below. Each has a note with its cause and
fix among the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - D1
     - System bench at tt (first-cut rectifier and limiter): the rail falls
       from 1.2 V to 0.88 V in the delimiter and settles near 0.99 V, well
       below the 1.54 V of the pce bench, and DOUT stays low from the end of
       the delimiter on: 5 of 6 preamble edges missed.
     - fatal
     - The lost DOUT came from the reference, which only leaked down at
       1.8 mV/us and stayed above a weaker carrier; it now leaks at about
       6.6 mV/us, and main_typ is met at tt: 0 frame errors, rail minimum
       0.885 V (signoff sim, schematic). The rail is still open: near 0.99 V
       between pulses at tt, and at ss, 0 C and ff, 70 C it falls throughout
       the run (to 0.58 V and 0.51 V, five frame errors each), while a CW run
       from the same start climbs to 1.44 V at 30 us at tt: once near 1.0 V
       the rail does not climb again within the run (pending key rail_low_state).
     - ``system`` (main_typ, main_all)
   * - D2
     - The limiter's 1 pF feed-forward capacitor held the 1500 um shunt
       partly on while the rail rose from zero, 3 to 4 uA near 0.8 V.
     - serious
     - Feed-forward 0.2 pF; start-up at ss, 0 C from 2.38 us to 2.03 us on
       the same rectifier; phase margin 86 to 92 degrees.
     - ``startup``, ``limit``, ``limloop``
   * - D3
     - The unbiased pump delivered about 1.5 uA while the rail rose, so the
       rail reached 0.80 V at 2.5 us at tt.
     - serious
     - Start-up kick capacitors from each battery to the rails and a smaller
       storage capacitor. With the second pass on the POR and the
       demodulator the startup bench gives 0.99 us at tt, 1.96 us at ss, 0 C
       and 1.20 us at ff, 70 C, with a whole CLK period by 2.0 us at each
       (signoff sim, schematic); the margin at ss, 0 C is 43 ns.
     - ``startup`` (startup_time, startup_ring)
   * - D4
     - At a 1.95 V clamp the stage-6 battery node reaches about 2.25 V, so the
       refresh switches of stage 6 (and stage 1 against the rail) see more
       than 1.95 V.
     - serious
     - Open: needs cascoded end-stage refresh switches in isolated wells.
     - ``limit`` (node voltages of stage 6 and stage 1)
   * - D5
     - The battery followers push one way only: a battery left above its
       target drains at the follower's 5 nA, so the pMOS batteries sit up to
       80 mV high at ff.
     - minor
     - Open.
     - ``pce`` prints every battery against its replica.
   * - D6
     - The POR releases at 0.69 V at ff, 70 C on the 1 ms ramp, never
       re-asserts on a falling rail, and drifts about -2.5 mV/K.
     - serious
     - The release compares a diode stack with a high-Vt pMOS, whose
       thresholds largely cancel, and a low-Vt copy of that comparison
       re-asserts the reset. The por bench gives a release of 0.82 to 1.13 V
       on both ramps and a re-assert at 0.59 to 0.64 V at every corner
       (signoff sim, schematic).
     - ``por`` (por_release, project row por_reassert)
   * - D7
     - With the first-cut rectifier the demodulator failed at ff, 70 C and
       -3 dBm (DOUT early, no rise after the pulse). With the current
       rectifier and limiter it passes there, but at ss, 0 C and -10.7 dBm
       DOUT rises 0.08 us before the envelope's edge.
     - serious
     - The second pass on the demodulator (sink settling, an offset that grows
       with the carrier, a bypass released by its own delay) and the bench's
       delays taken from the 10% point of each envelope edge: fall 0.17 to
       0.41 us and rise 0.26 to 0.30 us at every corner and both powers, no
       bit error (signoff sim, schematic).
     - ``demod`` (demod_rise)
   * - D8
     - ibias's sinks spread -34% to +65% over corners and rail against the
       +-30% of the plan, and the ring runs at 1.75 uA at ff, 1.8 V.
     - minor
     - Open; no row is missed by it.
     - ``biasstart``, ``ring``
   * - D9
     - Whole-front-end runs cost about 45 to 90 s of CPU for each microsecond
       of RF (about 370 MOSFETs against the 130 of the plan), so the whole
       CI exceeds the 200 CPU-min of finding R9.
     - serious
     - Trapezoidal integration with KLU (section 2 of the simulation note);
       the CPU of each run is printed by CI. Still over the budget: about
       770 CPU-min (pending key cpu_budget), and on 8 cores the three system
       runs, queued last, are estimated to end about 130 min after the start
       of CI.
     - ``make cputime``

3. Review of the first circuit
==============================

After the first circuit met main_typ at tt, reviewers who had not designed it
read the netlists, benches and notes, and read whole-circuit runs of the
system bench at ss, 0 C and ff, 70 C with the battery, bias and clock nodes
saved. Their findings and the state of each on the cells of this release are
listed below. A state that says open stands in the pending list. A figure
marked CI run is from one run of ``.ci/run`` in a clean clone of commit
4fba1e8.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - C1
     - The bias locks low after a rail dip: the start puts every pMOS gate at
       0 V, the one-way buses never bring a high battery down, the kick
       capacitors pass half a rail step onto the batteries, the pMOS replica
       grows as the rail sags at ff, 70 C, and ibias's one-shot start-up
       never re-arms.
     - fatal
     - ibias now re-arms: its start-up senses the rail and kicks again when
       it returns (0.86 us after a dip to 0.3 V at ss, 0 C). The system
       bench starts from the physical 1.2 V start with every gate on its own
       source. A clamp across every battery now brings a high battery down
       (battery clamp note). The frame is received at every corner, but at
       ss_cold the rail ends it 136 mV low; open.
     - ``biasdip`` (bias_restart_dip); ``system`` (main_all; pending keys
       rail_low_state, rail_return).
   * - C2
     - Standard-Vt refresh switches are off at ss, 0 C below a 1.2 V rail.
     - serious
     - Low-Vt refresh switches at mid-rail; the feed is live at every
       locked corner, and missed on a 0.8 V rail and at fs, 1.2 V
       (0.456 mV, crossed-corner record); open.
     - ``batstart``; ``system`` at ss_cold.
   * - C3
     - The nMOS replica's follower runs out of headroom below about 1.07 V
       at ss, 0 C.
     - serious
     - Held on the locked rails (live feed at ss_cold, 1.2 V); on a 0.8 V
       rail the nMOS follower has no headroom at ss, 0 C; open.
     - ``livefeed`` (live_feed, live_feed_0v8); ``pce`` prints each
       battery and bus.
   * - C4
     - End-stage devices exceed 1.95 V at a 1.95 V clamp.
     - serious
     - Open. The limit bench prints the largest voltage across any two
       terminals of every 1.8 V MOSFET of the IP (vstress_max_v, from
       ``measure/stress.tcl``) and row device_stress holds it in CI. The
       POR's floating stack nodes (up to 11.4 V) are gone with single-device
       stacks, and the envelope detector's followers draw from a native
       cascode with a clamped gate. The worst pair is now the ring
       oscillator's XMF1N2, 2.03 V at tt and 2.15 V at ss_cold (CI run).
     - ``limit`` (device_stress, listed); design note on the input stress.
   * - C5
     - The pce bench reads the corner from the rail and leaves drift
       unbounded.
     - serious
     - The deck starts each battery at its replica's level, read at a rail
       start that is the same at every corner, and judges the rail's and
       every battery's drift over the last two PH1 periods; the batteries
       still move over 1 mV/us; open.
     - ``pce`` (pce_settled_m5dbm, pce_settled_sens).
   * - C6
     - The demod bench could not see some bit errors, and its pulse came
       before the bias settled.
     - serious
     - Any delay over 0.5 us is an error, DOUT edges count from REF's release
       to 1 us after the pulse (2 us asked; CI's time, pending key
       demod_window), every time comes from the deck's parameters, and the
       pulse comes after the release. With the faster comparator and the
       smaller ENV capacitance every one of 20 mismatch samples has 0 errors,
       the slowest rise 0.275 us (CI run), and the nominal runs at every
       corner are held to 0 errors (demod_errors).
     - ``demod`` (demod_fall, demod_rise, demod_mismatch, demod_errors).
   * - C7
     - The frame count missed clock stalls and early DOUT errors.
     - serious
     - A clock gap counts past 1.5 us, DOUT edges count from REF's release,
       and each edge's delay is printed.
     - ``measure/frame.tcl`` and its tests; ``system``.
   * - C8
     - REF droops through a delimiter at the fast corner.
     - serious
     - REF's leak device cut from 2 by 2 um to 0.7 by 2 um: 4.8 mV/us at
       ff, 70 C against 12.9 before, a 60 mV droop against a 148 mV margin.
       On the corrected system bench at tt the frame is then missed after
       the delimiter (main_typ, 4 errors). A full-carrier run found the
       cause: REF is captured at POR_N while the envelope still falls by
       126 mV as the batteries charge. With the cascoded detector's larger
       ENV - REF offset the frame is received at every corner (CI run); the
       bias-ready signal is still open.
     - ``system`` (main_typ, main_all); design notes on the reference droop
       and the envelope drift.
   * - C9
     - Comparator load mismatch swamps its hysteresis.
     - serious
     - Hysteresis from a small current that the output steers into the
       winning side: 6.4 to 13.6 mV over 30 samples at tt (CI run). The
       ENV - REF offset at CW is 83 mV at ff, 70 C and -3 dBm (CI run), above
       the hysteresis plus five sigma of offset; REF's release still waits
       on POR_N alone.
     - ``trip`` (cmp_hyst_mismatch, cmp_trip_hi, cmp_trip_lo).
   * - C10
     - POR release has no room for mismatch.
     - serious
     - Detector stacks drawn as single devices of four times the area of the
       first-cut arrays: all 60 samples at tt inside 0.8 to 1.15 V (0.828 to
       1.106 V, sigma 6.5 mV on the 10 us ramp and 10.6 mV on the 1 ms ramp),
       start-up at ss_cold unchanged (1.981 us). At ff_hot the 1 ms ramp
       spreads 0.809 to 0.863 V over 30 samples, inside the window.
     - ``por`` (por_release_mismatch).
   * - C11
     - The clamp run ended before the pump settled.
     - serious
     - Open. The limit run keeps the highest rail of the whole run and prints
       the drift of its last microsecond, but still lasts 4 us against the
       8.4 us that the batteries take, for CI's time.
     - ``limit`` (lim_clamp; pending key clamp_settle).
   * - C12
     - CI at the edge of its time.
     - serious
     - Every deck records its ngspice user time and CI prints them; RF steps
       recorded against 1/40 of the period; the whole preamble outside CI;
       the ring's divider and phases redrawn with 40 fewer MOSFETs and the
       POR with 3 fewer. The CI run of commit 4fba1e8 took 247 CPU-min and
       35 minutes on 8 cores, the longest system run 738 s; the aim of 30
       minutes is missed; open.
     - ``make cputime``; design note on the RF step.
   * - C13
     - The clock leaves 1.2 to 4 MHz at the 0.8 V floor and at crossed
       corners.
     - minor
     - Open; the decoder counters are to be sized for 1 to 6 MHz.
     - ``ring``; crossed-corner record.
   * - C14
     - Batteries charge in 8.4 us against 5 us.
     - serious
     - Open: 10.2 us at tt, 13.1 us at ss_cold and 12.5 us at ff_hot on
       the clamped bias (CI run). One transfer for each PH2 at CLK/4 closes
       only part of a battery's gap, so the bias clock must run at CLK
       while they charge; a charge-up clock at CLK, not landed, gave
       5.08 us at tt (charge-up clock note).
     - ``batstart`` (bat_settle).

4. Review of revision 3
=======================

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - V1
     - The system bench received a frame sync, not the whole preamble, and
       the budget did not fit the whole preamble.
     - serious
     - The preamble bench carries delimiter, data-0, RTcal and TRcal from the
       physical start (``make preamble``). One run at tt stopped at its
       90-minute limit after 5372 s of CPU, so CI keeps the frame sync; open.
     - ``system`` (main_typ, main_all); ``preamble`` outside CI.
   * - V2
     - REF is released before the batteries settle.
     - serious
     - envdet has an RDY input and holds the bypass until POR_N and RDY are
       both high. On the landed cells RDY is tied to POR_N, because the bias
       that makes RDY is not landed; open.
     - ``demod``, ``system``.
   * - V3
     - The start-up chain is tight at ss_cold.
     - minor
     - None; the margin is printed by the startup rows.
     - ``startup`` (startup_time, startup_ring).
   * - V4
     - REF's droop makes data-0's falling edge late.
     - serious
     - The leak of C8; data-0's fall came 0.21 us after its edge at ff, 70 C
       on a detector-only delimiter run.
     - ``system`` prints each edge's delay.
   * - V5
     - The power budget covered only tt.
     - serious
     - Open. iq at every corner costs two more whole-IP runs, over CI's
       time.
     - ``iq`` (iq_budget; pending key iq_corners).

5. Review of revision 4
=======================

Revision 4 put a clamp across every battery. The review of revision 4 found the faults W1 to W5;
W6 was found in the pce runs of the clamped bias. The table gives each with the state of the landed
circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - W1
     - A clamp return of 0.5 us from 0.1 V high cannot be fed or paid for.
     - fatal
     - Clamps carry about 5 nA at their level (one clamp-sized replica at
       5 nA a bus); a battery returns in microseconds.
     - ``livefeed`` (live_feed); ``batstart``.
   * - W2
     - A start above the clamp level hides a dead feed.
     - serious
     - The pce deck starts each battery at its replica, above its settled
       level, and the live-feed row holds the feed at every corner; the
       0.8 V floor is missed and listed.
     - ``livefeed`` (live_feed, live_feed_0v8); ``pce`` (pce_settled_m5dbm,
       pce_settled_sens).
   * - W3
     - RDY at a change of bias rate releases REF on shifting batteries.
     - serious
     - Open: no RDY yet; REF's bypass ends at POR_N.
     - ``system`` (main_typ, main_all).
   * - W4
     - The CPU budget is out of reach with the whole preamble.
     - serious
     - The frame sync in CI, the preamble outside it; CI prints each
       run's CPU.
     - ``make cputime``.
   * - W5
     - A narrow clamp neither tracks nor matches its switch.
     - minor
     - The clamps are the replica devices whose levels tracked the best
       battery levels of an ideal-battery sweep at tt, ss_cold and ff_hot
       (battery clamp note).
     - ``pce`` prints every battery and both buses at every corner.
   * - W6
     - pMOS batteries climbed past their replica at ff, 70 C: one-way bus,
       leaking followers, false charge at the default tolerance.
     - serious
     - Clamps, long-channel followers at 20 nA, reltol 1e-4 in the pce deck.
     - ``pce`` (pce_settled_m5dbm, pce_settled_sens).
