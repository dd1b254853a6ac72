* ELARD rail clamp at +5 dBm, 200 kOhm || 20 pF, from zero
* ----------------------------------------------------------------------------
* limit.sp  highest rail under the shunt limiter
* ----------------------------------------------------------------------------

.include spice/demod.spice
.include spice/elard_fe.spice
.include bench/rfsrc.inc

* input power of the run
.csparam pin_dbm = {prf_dbm}

* stimulus
Venv  env  0  dc 1

* front end and load
Xdut  rf vdd 0 por_n clk dout  elard_fe
Rl    vdd  0  {rload}
Cl    vdd  0  20p

.save v(vdd) v(rf)

.control
set num_threads=1
echo "pin_dbm = $&pin_dbm"
tran 5n 4u 0 $&rf_step uic
meas tran vrail_max_v max v(vdd)
meas tran vrail_end_v avg v(vdd) from=3u to=4u
meas tran rf_peak_v   max v(rf)  from=3u to=4u

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
