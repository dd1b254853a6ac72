=====================================
ELARD UHF RFID front end datasheet
=====================================

1. Description
==============

ELARD is a passive UHF RFID and wake-up radio front end on SKY130 (sky130A).
From 860 to 960 MHz power delivered through an L-match it makes a 1.2 to 1.8 V
rail, a clock of about 2 MHz, a power-on reset, and the demodulated ASK data of
the reader.

The rectifier is a six-stage charge pump of complementary-switch cells after
the CMOS UHF rectifier of "A passive UHF RFID tag chip with a dual-resolution
temperature sensor in a 0.18 um standard CMOS process" (section 3.2). The nMOS
switch of each cell conducts from the cell's input into its pump node and the
pMOS switch from the pump node to the cell's output, so no gate hangs on a pump
capacitor. Each gate sits on a floating battery that a switched-capacitor bias
recharges from a replica every bias-clock period, and a diode-connected device
of the switch's own type across the battery bleeds what is over its level, so
the switch is held just below threshold from both sides over process and
temperature. The batteries of the end stages sit above VDD and below VSS.
With the clock stopped the batteries are empty and the array works as a plain
pump, which starts the rail.

2. Pins
=======

The front end ``elard_fe`` has the following pins.

=========  =========  ==================================================
Pin        Direction  Function
=========  =========  ==================================================
RF         input      RF input, after the off-chip series inductor
VDD        output     rectified rail, 1.2 to 1.8 V; the tag's storage
                      capacitor is connected here
VSS        supply     RF and circuit ground
POR_N      output     power-on reset, low while the rail is not good
CLK        output     clock of about 2 MHz, rail to rail
DOUT       output     demodulated data, high while the carrier is on
=========  =========  ==================================================

3. Operating conditions
=======================

Section 4 gives its figures for the following conditions; where a figure
misses its limit inside them, section 4 says so.

==========================  ==================  ==============================
Parameter                   Value               Note
==========================  ==================  ==============================
Input frequency             860 to 960 MHz
Available input power       -10.7 to +5 dBm     from a 50 Ohm source
Temperature                 0 to 70 C
Rail                        1.2 to 1.8 V        limiter clamp at most 1.95 V
Tag storage capacitance     at least 330 pF     for a Gen2 delimiter at
                                                sensitivity
Series inductor             32 nH, Q 30         off-chip
Shunt capacitance at RF     0.41 pF             with a 0.1 pF pad
==========================  ==================  ==============================

4. Electrical characteristics
=============================

The figures below are from runs on the schematics; no block is drawn yet, so
no figure is from an extracted layout. They are the figures of the project's
results table, which names the bench and corner of each, and come from one
CI run of commit 4fba1e8, whose circuits this release keeps, except where
the table names a ``signoff sim`` run.

=============================  ============  ==================================
Parameter                      Limit         Schematic figure
=============================  ============  ==================================
PCE, -5 dBm, 20 kOhm           >= 15%        17.4 to 22.7% over corners
Output, -10.7 dBm, 200 kOhm    >= 1.2 V      1.54 V (tt), 1.68 V (ss_cold),
                                             1.36 V (ff_hot); rail started
                                             at a fixed value, batteries at
                                             their replicas' levels
Start-up to 1.0 V on 2 pF      <= 2.0 us     0.95 to 1.83 us, on 2 pF with
                                             no load; with 200 kOhm on 2 pF
                                             the rail at ss_cold peaks at
                                             1.13 V and falls to 0.52 V
Battery charge-up              <= 5 us       10.2 to 13.1 us (missed)
Limiter current, 1.2 V, 70 C   <= 1 uA       0.17 to 0.35 uA
Limiter phase margin           >= 45 deg     86 deg worst
Demodulator delay              <= 0.5 us     0.40 us worst (fall, ss_cold,
                                             -3 dBm)
POR release                    0.8-1.15 V    0.84 to 1.12 V on rails
                                             rising in 10 us to 1 ms; a
                                             rail rising in 1 us releases
                                             at its top (1.20 V at ss_cold);
                                             at ss, 0 C a rail rising to
                                             1.8 V in 10 us releases at
                                             1.205 V (missed)
POR re-assert                  0.3-0.7 V     0.56 to 0.66 V on a rail
                                             falling in 200 us; at ss_cold
                                             a rail falling in 10 to 50 us
                                             does not re-assert the reset
Comparator hysteresis          > 0           6.4 to 13.6 mV, 30 samples
Blocks' current, 1.2 V, tt     <= 2.0 uA     1.43 uA
=============================  ============  ==================================

The output figure comes from the pce bench, which starts the rail at a value
fixed for the load, the same at every corner, and each battery at its bias
replica's level, and averages the last two PH1 periods of a 12 us run. Over
those periods the rail moves at most 0.38 mV/us, but the batteries still
move up to 1.9 mV/us at -10.7 dBm and 3.3 mV/us at ss_cold, -5 dBm, over the
1 mV/us of the settled rows. In the system bench, which starts from a 1.2 V
rail with every battery empty, the frame is received with no error at every
corner (0.906, 0.862 and 0.905 V lowest at tt, ss_cold and ff_hot); at
ss_cold the rail ends the frame 136 mV below where it stood when the
delimiter fell.

The start-up figure is on 2 pF with no load. At ss_cold, from every node at
zero at -10.7 dBm and 915 MHz with 200 kOhm on 2 pF, the rail reaches
1.13 V near 4.8 us and then falls to 0.52 V by 13 us (startup deck with
the load added, 15 us, one run; design note on the start into a load). The
start into a load on the storage capacitance of section 3 is not shown by a
bench.

The plot doc/img/system_tt.png is from the system bench of the first circuit
(rail from 1.2 V with every other node at zero, 41.5 us), before the physical
start and the reference changes of this release; it is kept until a run of
the current bench is plotted. The curves of PCE against input power and of
start-up are not plotted yet, and the area is not known until the rectifier
is drawn.

5. Application
==============

The match is one series inductor and a shunt capacitance at RF. It was tuned
once at 915 MHz and the typical corner for the geometric mean of the
rectifier's input resistance at -5 dBm into 20 kOhm and at -10.7 dBm into
200 kOhm. The storage capacitor on VDD must hold the rail through a 12.5 us
delimiter at 80% ASK depth, so at least 330 pF is needed at sensitivity.
