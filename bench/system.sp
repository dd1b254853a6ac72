* ELARD whole circuit, -10.7 dBm, 200 kOhm || 330 pF, Gen2 preamble
* ----------------------------------------------------------------------------
* system.sp  rail from 1.2 V, reset, clock and a received preamble
* ----------------------------------------------------------------------------
* The rail starts at 1.2 V, the least that the output row allows; every other
* node starts at zero. The preamble starts at 4 us: delimiter 12.5 us, data-0
* (Tari 6.25 us), RTcal 17.2 us, each ending in a 2 us low pulse, 80% ASK with
* 0.25 us ramps (0.2 us from 10% to 90%). The post script counts frame errors.

.param fin     = 915e6
.param prf_dbm = -10.7

.include spice/demod.spice
.include spice/elard_fe.spice
.include bench/rfsrc.inc

* preamble envelope
Venv  env  0  pwl(0 1
+  4.00u 1   4.25u 0.2  16.50u 0.2  16.75u 1
+ 20.75u 1  21.00u 0.2  22.75u 0.2  23.00u 1
+ 37.95u 1  38.20u 0.2  39.95u 0.2  40.20u 1)

* front end and tag storage
Xdut  rf vdd 0 por_n clk dout  elard_fe
Rl    vdd  0  200k
Cl    vdd  0  330p

.ic v(vdd)=1.2
.save v(vdd) v(env) v(por_n) v(clk) v(dout)

.control
set num_threads=1
tran 5n 41.5u 0 36p uic
linearize v(vdd) v(env) v(por_n) v(clk) v(dout)
let vdd   = v(vdd)
let env   = v(env)
let por_n = v(por_n)
let clk   = v(clk)
let dout  = v(dout)
set wr_singlescale
set wr_vecnames
wrdata frame.dat vdd env por_n clk dout
.endc
.end
