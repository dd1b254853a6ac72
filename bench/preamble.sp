* ELARD whole circuit, -10.7 dBm, 200 kOhm || 330 pF, whole Gen2 preamble
* ----------------------------------------------------------------------------
* preamble.sp  physical 1.2 V start, CW, the whole preamble with TRcal
* ----------------------------------------------------------------------------

.include bench/frame.inc
.csparam tstop = {tpreamble}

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
