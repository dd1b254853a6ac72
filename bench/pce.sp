* ----------------------------------------------------------------------------
* pce.sp  whole-IP PCE and rail, from the settled output
* ----------------------------------------------------------------------------
* The post script averages pce.dat over whole PH1 periods; this deck only
* writes the columns and prints the battery voltages.

.include spice/demod.spice
.include spice/elard_fe.spice
.include bench/rfsrc.inc

* stimulus and load
Venv   env   0    1
Xdut   rf    vdd  0  por_n  clk  dout  elard_fe
Vload  vdd   vl   0
Rload  vl    0    {rload}
Cload  vdd   0    20p

* settled start
* Rail and batteries start near their settled values, so the run only
* has to trim the last few percent (2.8 us bias-clock period at ss, 0 C,
* 7 us of RF, so that a whole period follows 1 us at every corner).
* Flying caps start as PH1 leaves them. The followers can only push the
* flying caps one way, so a battery started high drains at 5 nA.
* The batteries start at the corner's replica voltages. The deck knows the
* corner only by its rail (ss 1.2 V, tt 1.5 V, ff 1.8 V), and a pMOS battery
* started at the typical 0.30 V at ff, 70 C (replica 0.14 V) cost 4.5 points.
.param prf    = {prf_dbm}
.param vstart = {rload > 100e3 ? (prf > -12 ? 1.60 : 1.40) : 1.10}
.param vbn0   = {vdd > 1.65 ? 0.40 : (vdd < 1.35 ? 0.57 : 0.50)}
.param vbp0   = {vdd > 1.65 ? 0.14 : (vdd < 1.35 ? 0.44 : 0.30)}
.ic v(vdd)={vstart}
+ v(xdut.xrect.n1)={vstart/6}   v(xdut.xrect.n2)={2*vstart/6} v(xdut.xrect.n3)={3*vstart/6}
+ v(xdut.xrect.n4)={4*vstart/6} v(xdut.xrect.n5)={5*vstart/6}
+ v(xdut.xrect.x1.ng)={vbn0}              v(xdut.xrect.x1.tn)={vbn0} v(xdut.xrect.x1.bn)=0
+ v(xdut.xrect.x2.ng)={vstart/6+vbn0}     v(xdut.xrect.x2.tn)={vbn0} v(xdut.xrect.x2.bn)=0
+ v(xdut.xrect.x3.ng)={2*vstart/6+vbn0}   v(xdut.xrect.x3.tn)={vbn0} v(xdut.xrect.x3.bn)=0
+ v(xdut.xrect.x4.ng)={3*vstart/6+vbn0}   v(xdut.xrect.x4.tn)={vbn0} v(xdut.xrect.x4.bn)=0
+ v(xdut.xrect.x5.ng)={4*vstart/6+vbn0}   v(xdut.xrect.x5.tn)={vbn0} v(xdut.xrect.x5.bn)=0
+ v(xdut.xrect.x6.ng)={5*vstart/6+vbn0}   v(xdut.xrect.x6.tn)={vbn0} v(xdut.xrect.x6.bn)=0
+ v(xdut.xrect.x1.pg)={vstart/6-vbp0}     v(xdut.xrect.x1.bp)={vstart-vbp0} v(xdut.xrect.x1.tp)={vstart}
+ v(xdut.xrect.x2.pg)={2*vstart/6-vbp0}   v(xdut.xrect.x2.bp)={vstart-vbp0} v(xdut.xrect.x2.tp)={vstart}
+ v(xdut.xrect.x3.pg)={3*vstart/6-vbp0}   v(xdut.xrect.x3.bp)={vstart-vbp0} v(xdut.xrect.x3.tp)={vstart}
+ v(xdut.xrect.x4.pg)={4*vstart/6-vbp0}   v(xdut.xrect.x4.bp)={vstart-vbp0} v(xdut.xrect.x4.tp)={vstart}
+ v(xdut.xrect.x5.pg)={5*vstart/6-vbp0}   v(xdut.xrect.x5.bp)={vstart-vbp0} v(xdut.xrect.x5.tp)={vstart}
+ v(xdut.xrect.x6.pg)={vstart-vbp0}       v(xdut.xrect.x6.bp)={vstart-vbp0} v(xdut.xrect.x6.tp)={vstart}
+ v(xdut.xrect.vbn)={vbn0}                v(xdut.xrect.vbp)={vstart-vbp0}
+ v(xdut.xrect.xbias.vrn)={vbn0}          v(xdut.xrect.xbias.vrp)={vstart-vbp0}

.save v(src) v(vdd) i(vload) v(xdut.ph1)
.save v(xdut.xrect.n1) v(xdut.xrect.n2) v(xdut.xrect.n3) v(xdut.xrect.n4) v(xdut.xrect.n5)
.save v(xdut.xrect.x1.ng) v(xdut.xrect.x2.ng) v(xdut.xrect.x3.ng)
.save v(xdut.xrect.x4.ng) v(xdut.xrect.x5.ng) v(xdut.xrect.x6.ng)
.save v(xdut.xrect.x1.pg) v(xdut.xrect.x2.pg) v(xdut.xrect.x3.pg)
.save v(xdut.xrect.x4.pg) v(xdut.xrect.x5.pg) v(xdut.xrect.x6.pg)
.save v(xdut.xrect.xbias.vrn) v(xdut.xrect.xbias.vrp)

* KLU: the sparse solver stalls on the deep n-well diodes' internal nodes.
.options klu
.param tstop = 7u
.param tbat  = {tstop - 0.4u}
.csparam tstop = {tstop}
.csparam tbat  = {tbat}
.tran 25p {tstop} 0 {rf_step}

.control
set num_threads=1
run

* columns for the post script
let src  = v(src)
let vout = v(vdd)
let iout = i(vload)
let clk  = v(xdut.ph1)
set wr_singlescale
set wr_vecnames
wrdata pce.dat src vout iout clk

* batteries against their replicas, last 0.4 us
let bn1 = v(xdut.xrect.x1.ng)
let bn2 = v(xdut.xrect.x2.ng) - v(xdut.xrect.n1)
let bn3 = v(xdut.xrect.x3.ng) - v(xdut.xrect.n2)
let bn4 = v(xdut.xrect.x4.ng) - v(xdut.xrect.n3)
let bn5 = v(xdut.xrect.x5.ng) - v(xdut.xrect.n4)
let bn6 = v(xdut.xrect.x6.ng) - v(xdut.xrect.n5)
let bp1 = v(xdut.xrect.n1) - v(xdut.xrect.x1.pg)
let bp2 = v(xdut.xrect.n2) - v(xdut.xrect.x2.pg)
let bp3 = v(xdut.xrect.n3) - v(xdut.xrect.x3.pg)
let bp4 = v(xdut.xrect.n4) - v(xdut.xrect.x4.pg)
let bp5 = v(xdut.xrect.n5) - v(xdut.xrect.x5.pg)
let bp6 = v(vdd) - v(xdut.xrect.x6.pg)
let repn = v(xdut.xrect.xbias.vrn)
let repp = v(vdd) - v(xdut.xrect.xbias.vrp)
meas tran vb_n1_v  avg bn1  from=$&tbat to=$&tstop
meas tran vb_n2_v  avg bn2  from=$&tbat to=$&tstop
meas tran vb_n3_v  avg bn3  from=$&tbat to=$&tstop
meas tran vb_n4_v  avg bn4  from=$&tbat to=$&tstop
meas tran vb_n5_v  avg bn5  from=$&tbat to=$&tstop
meas tran vb_n6_v  avg bn6  from=$&tbat to=$&tstop
meas tran vb_p1_v  avg bp1  from=$&tbat to=$&tstop
meas tran vb_p2_v  avg bp2  from=$&tbat to=$&tstop
meas tran vb_p3_v  avg bp3  from=$&tbat to=$&tstop
meas tran vb_p4_v  avg bp4  from=$&tbat to=$&tstop
meas tran vb_p5_v  avg bp5  from=$&tbat to=$&tstop
meas tran vb_p6_v  avg bp6  from=$&tbat to=$&tstop
meas tran vrep_n_v avg repn from=$&tbat to=$&tstop
meas tran vrep_p_v avg repp from=$&tbat to=$&tstop

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
