* ELARD whole circuit, -10.7 dBm, 200 kOhm || 330 pF, Gen2 frame sync
* ----------------------------------------------------------------------------
* system.sp  physical 1.2 V start, CW, delimiter, data-0 and RTcal
* ----------------------------------------------------------------------------
* The run ends 2 us after RTcal. The whole preamble, TRcal included, is the
* preamble bench (make preamble), too long for CI on today's cells.

.include bench/frame.inc
.csparam tstop = {tframe}

.control
set num_threads=1
tran 5n $&tstop 0 $&rf_step_timing uic
linearize v(vdd) v(env) v(por_n) v(clk) v(dout) v(xdut.xdemod.xenv.byp) v(xdut.xdemod.env) v(xdut.xdemod.ref)
let vdd    = v(vdd)
let env    = v(env)
let por_n  = v(por_n)
let clk    = v(clk)
let dout   = v(dout)
let bypass = v(xdut.xdemod.xenv.byp)
let envdet = v(xdut.xdemod.env)
let ref    = v(xdut.xdemod.ref)
set wr_singlescale
set wr_vecnames
wrdata frame.dat vdd env por_n clk dout bypass envdet ref

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
