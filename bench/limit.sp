* ELARD rail clamp at +5 dBm, 200 kOhm || 20 pF, from zero
* ----------------------------------------------------------------------------
* limit.sp  highest rail and device stress under the shunt limiter
* ----------------------------------------------------------------------------
* The highest rail is kept over the whole run, and the drift between the two
* halves of the last microsecond shows how far the clamp is from settled: the
* batteries take longer than the run. measure/stress.tcl lists every
* 1.8 V MOSFET of the IP and prints the largest voltage across any two of its
* terminals.

.param tstop  = 4u
.param tlast  = {tstop - 1u}
.param tmid   = {tstop - 0.5u}

.include spice/demod.spice
.include spice/elard_fe.spice
.include bench/rfsrc.inc

* run window
.csparam pin_dbm = {prf_dbm}
.csparam tstop   = {tstop}
.csparam tlast   = {tlast}
.csparam tmid    = {tmid}

* stimulus
Venv  env  0  dc 1

* front end and load
Xdut  rf vdd 0 por_n clk dout  elard_fe
Rl    vdd  0  {rload}
Cl    vdd  0  20p

* every net saved: the stress list needs them all

.control
set num_threads=1
echo "pin_dbm = $&pin_dbm"

* device list
shell tclsh $ROOT/measure/stress.tcl run.sp xdut
tran 5n $&tstop 0 $&rf_step uic

* rail
meas tran vrail_max_v max v(vdd)
meas tran vrail_end_v avg v(vdd) from=$&tlast to=$&tstop
meas tran v_first_half avg v(vdd) from=$&tlast to=$&tmid
meas tran v_second_half avg v(vdd) from=$&tmid to=$&tstop
let drift_mv_us = abs(v_second_half - v_first_half)*1e3/((tstop - tmid)*1e6)
echo "drift_mv_us = $&drift_mv_us"
meas tran rf_peak_v   max v(rf)  from=$&tlast to=$&tstop

* device stress
source stress_meas.ctl

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
