* ELARD rectifier bias feed at the batteries' levels, rail forced
* ----------------------------------------------------------------------------
* livefeed.sp  charge of each PH2 transfer at each battery's level
* ----------------------------------------------------------------------------
* The rail is forced at {vdd} with no carrier; the stage nodes hold their
* shares of it, and each battery starts at its bias replica's voltage. The
* post script takes each battery's step across the last two PH2 pulses.

.include spice/demod.spice
.include spice/elard_fe.spice
.include bench/lmatch.inc

* rail forced, antenna idle
.param vstart = {vdd}
Rsrc   ant   0    50
Vdd    vdd   0    {vdd}
Xdut   rf    vdd  0  por_n  clk  dout  elard_fe
Rload  vdd   0    200k

.include bench/replicastart.inc
.save v(xdut.ph2)

* KLU: the sparse solver stalls on the deep n-well diodes' internal nodes.
.options klu
.param tstop = 24u
.csparam tstop = {tstop}

.control
set num_threads=1

* replica voltages with the rail forced, as in the pce deck
tran 1p 1p
let vbn_start = v(xdut.xrect.xbias.vrn)[0]
let vbp_start = v(vdd)[0] - v(xdut.xrect.xbias.vrp)[0]
echo "vbn_start_v = $&vbn_start"
echo "vbp_start_v = $&vbp_start"
alterparam vbn0 = $&vbn_start
alterparam vbp0 = $&vbp_start
reset

* The ring's divider needs steps of 0.25 ns (divider time-step note).
tran 1n $&tstop 0 0.25n
linearize v(xdut.ph2) v(b_n1) v(b_n2) v(b_n3) v(b_n4) v(b_n5) v(b_n6) v(b_p1) v(b_p2) v(b_p3) v(b_p4) v(b_p5) v(b_p6) v(bus_n) v(bus_p)
let ph2 = v(xdut.ph2)
set wr_singlescale
set wr_vecnames
wrdata feed.dat ph2 v(b_n1) v(b_n2) v(b_n3) v(b_n4) v(b_n5) v(b_n6) v(b_p1) v(b_p2) v(b_p3) v(b_p4) v(b_p5) v(b_p6) v(bus_n) v(bus_p)

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
