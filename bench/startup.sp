* ELARD start-up from all nodes at zero, -10.7 dBm, 2 pF
* ----------------------------------------------------------------------------
* startup.sp  rail and ring start-up from zero
* ----------------------------------------------------------------------------
* The post script takes t_1v0_us from the rail and ring_swing_pct from the last
* whole CLK period that ends by 2.0 us, against the instantaneous rail.

.param fin = 915e6

.include spice/demod.spice
.include spice/elard_fe.spice
.include bench/rfsrc.inc

* input power of the run
.csparam pin_dbm = {prf_dbm}

* stimulus
Venv  env  0  dc 1

* front end and load
Xdut  rf vdd 0 por_n clk dout  elard_fe
Cl    vdd  0  2p

.save v(vdd) v(clk)

.control
set num_threads=1
echo "pin_dbm = $&pin_dbm"
tran 2n 2.5u 0 $&rf_step_start uic
linearize v(vdd) v(clk)
let vdd = v(vdd)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd clk

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
