* ----------------------------------------------------------------------------
* batstart.sp  bias battery charge-up time, rail forced
* ----------------------------------------------------------------------------
* The rail is forced at {vdd} from t = 0 with every battery empty; ibias and
* the ring start by themselves. No carrier: the stage nodes hold their
* settled share of the rail (.ic), which is all the batteries refer to.

.include spice/demod.spice
.include spice/elard_fe.spice
.include bench/lmatch.inc

* rail forced, antenna idle
Rsrc   ant   0    50
Vdd    vdd   0    {vdd}
Xdut   rf    vdd  0  por_n  clk  dout  elard_fe
Rload  vdd   0    200k

* empty batteries and flying caps
.ic v(xdut.xrect.n1)={vdd/6}   v(xdut.xrect.n2)={2*vdd/6} v(xdut.xrect.n3)={3*vdd/6}
+ v(xdut.xrect.n4)={4*vdd/6}   v(xdut.xrect.n5)={5*vdd/6}
+ v(xdut.xrect.x1.ng)={0} v(xdut.xrect.x1.tn)={0} v(xdut.xrect.x1.bn)={0} v(xdut.xrect.x1.pg)={1*vdd/6} v(xdut.xrect.x1.tp)={1*vdd/6} v(xdut.xrect.x1.bp)={1*vdd/6}
+ v(xdut.xrect.x2.ng)={1*vdd/6} v(xdut.xrect.x2.tn)={1*vdd/6} v(xdut.xrect.x2.bn)={1*vdd/6} v(xdut.xrect.x2.pg)={2*vdd/6} v(xdut.xrect.x2.tp)={2*vdd/6} v(xdut.xrect.x2.bp)={2*vdd/6}
+ v(xdut.xrect.x3.ng)={2*vdd/6} v(xdut.xrect.x3.tn)={2*vdd/6} v(xdut.xrect.x3.bn)={2*vdd/6} v(xdut.xrect.x3.pg)={3*vdd/6} v(xdut.xrect.x3.tp)={3*vdd/6} v(xdut.xrect.x3.bp)={3*vdd/6}
+ v(xdut.xrect.x4.ng)={3*vdd/6} v(xdut.xrect.x4.tn)={3*vdd/6} v(xdut.xrect.x4.bn)={3*vdd/6} v(xdut.xrect.x4.pg)={4*vdd/6} v(xdut.xrect.x4.tp)={4*vdd/6} v(xdut.xrect.x4.bp)={4*vdd/6}
+ v(xdut.xrect.x5.ng)={4*vdd/6} v(xdut.xrect.x5.tn)={4*vdd/6} v(xdut.xrect.x5.bn)={4*vdd/6} v(xdut.xrect.x5.pg)={5*vdd/6} v(xdut.xrect.x5.tp)={5*vdd/6} v(xdut.xrect.x5.bp)={5*vdd/6}
+ v(xdut.xrect.x6.ng)={5*vdd/6} v(xdut.xrect.x6.tn)={5*vdd/6} v(xdut.xrect.x6.bn)={5*vdd/6} v(xdut.xrect.x6.pg)={vdd} v(xdut.xrect.x6.tp)={vdd} v(xdut.xrect.x6.bp)={vdd}

* start-up timer empty, so the bias boost runs as after power-up
.ic v(xdut.xrect.xbias.vt)=0

.save v(vdd) v(xdut.xrect.n1) v(xdut.xrect.n2) v(xdut.xrect.n3) v(xdut.xrect.n4) v(xdut.xrect.n5)
.save v(xdut.xrect.x1.ng) v(xdut.xrect.x2.ng) v(xdut.xrect.x3.ng)
.save v(xdut.xrect.x4.ng) v(xdut.xrect.x5.ng) v(xdut.xrect.x6.ng)
.save v(xdut.xrect.x1.pg) v(xdut.xrect.x2.pg) v(xdut.xrect.x3.pg)
.save v(xdut.xrect.x4.pg) v(xdut.xrect.x5.pg) v(xdut.xrect.x6.pg)

* KLU: the sparse solver stalls on the deep n-well diodes' internal nodes.
.options klu

.control
set num_threads=1
* The ring's divider needs steps of 0.25 ns (divider time-step note).
tran 2n 24u 0 0.25n

* batteries
let b1  = v(xdut.xrect.x1.ng)
let b2  = v(xdut.xrect.x2.ng) - v(xdut.xrect.n1)
let b3  = v(xdut.xrect.x3.ng) - v(xdut.xrect.n2)
let b4  = v(xdut.xrect.x4.ng) - v(xdut.xrect.n3)
let b5  = v(xdut.xrect.x5.ng) - v(xdut.xrect.n4)
let b6  = v(xdut.xrect.x6.ng) - v(xdut.xrect.n5)
let b7  = v(xdut.xrect.n1) - v(xdut.xrect.x1.pg)
let b8  = v(xdut.xrect.n2) - v(xdut.xrect.x2.pg)
let b9  = v(xdut.xrect.n3) - v(xdut.xrect.x3.pg)
let b10 = v(xdut.xrect.n4) - v(xdut.xrect.x4.pg)
let b11 = v(xdut.xrect.n5) - v(xdut.xrect.x5.pg)
let b12 = v(vdd) - v(xdut.xrect.x6.pg)

* last time each battery crosses 90% of its settled value
* A battery that never gets there keeps the 1 s preset, which fails the row.
let tbat = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran vfin$k avg b$k from=20u to=24u
  let thr = 0.9*vfin$k
  let tb$k = 1
  meas tran tb$k when b$k=$&thr cross=last
  if tb$k > tbat
    let tbat = tb$k
  end
end
let t_bat_us = tbat*1e6
echo "t_bat_us = $&t_bat_us"

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
