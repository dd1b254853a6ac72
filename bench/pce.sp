* ----------------------------------------------------------------------------
* pce.sp  whole-IP PCE and rail, settled, all blocks connected
* ----------------------------------------------------------------------------
* The post script averages pce.dat over the last whole PH1 periods and takes
* the rail's and every battery's drift across them (bat.dat).

.include spice/demod.spice
.include spice/elard_fe.spice
.include bench/rfsrc.inc

* stimulus and load
Venv   env   0    1
Xdut   rf    vdd  0  por_n  clk  dout  elard_fe
Vload  vdd   vl   0
Rload  vl    0    {rload}
Cload  vdd   0    20p

* ---- start ---------------------------------------------------------------------
* The rail starts near its settled value for the load. Each battery starts at
* its bias replica's voltage at this corner, read from the operating point with
* the rail held at vstart: no corner is read, the replicas make their levels.
.param prf    = {prf_dbm}
.param vstart = {rload > 100e3 ? (prf > -12 ? 1.60 : 1.40) : 1.10}
.include bench/replicastart.inc
.save v(src) v(vdd) i(vload) v(xdut.ph1)

* KLU: the sparse solver stalls on the deep n-well diodes' internal nodes.
* reltol 1e-4: at the default 1e-3 the trapezoidal steps leave a few nA of
* false charge on each pMOS battery under the carrier, which reads as a
* battery drift of several mV/us (battery tolerance note).
.options klu reltol=1e-4
.param tstop = 12u
.csparam tstop = {tstop}

.control
set num_threads=1

* ---- replica voltages at the start ---------------------------------------------------
* A 1 ps run holds the rail and the stage nodes at their start and solves the
* bias; the replica nodes see no battery.
tran 1p 1p
let vbn_start = v(xdut.xrect.xbias.vrn)[0]
let vbp_start = v(vdd)[0] - v(xdut.xrect.xbias.vrp)[0]
echo "vbn_start_v = $&vbn_start"
echo "vbp_start_v = $&vbp_start"
alterparam vbn0 = $&vbn_start
alterparam vbp0 = $&vbp_start
reset

* ---- run -------------------------------------------------------------------------
tran 1n $&tstop 0 $&rf_step

* columns for the post script
let src  = v(src)
let vout = v(vdd)
let iout = i(vload)
let clk  = v(xdut.ph1)
set wr_singlescale
set wr_vecnames
wrdata pce.dat src vout iout clk

* batteries, on a 1 ns grid
linearize v(b_n1) v(b_n2) v(b_n3) v(b_n4) v(b_n5) v(b_n6) v(b_p1) v(b_p2) v(b_p3) v(b_p4) v(b_p5) v(b_p6) v(bus_n) v(bus_p)
wrdata bat.dat v(b_n1) v(b_n2) v(b_n3) v(b_n4) v(b_n5) v(b_n6) v(b_p1) v(b_p2) v(b_p3) v(b_p4) v(b_p5) v(b_p6) v(bus_n) v(bus_p)

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
