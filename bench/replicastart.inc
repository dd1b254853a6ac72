* ----------------------------------------------------------------------------
* replicastart.inc  batteries started at the bias replicas' voltages
* ----------------------------------------------------------------------------
* The deck gives .param vstart, names the front end Xdut, and sets vbn0 and
* vbp0 from the replica nodes of an operating point before its main run.
* The rail starts at vstart and stage k's output at k/6 of it; each flying
* capacitor starts as PH1 leaves it, and the bias's start-up timer has run
* out, so that its boost is off as in the settled state.

.param vbn0 = 0
.param vbp0 = 0

* ---- rail and stage nodes ----------------------------------------------------
.ic v(vdd)={vstart} v(xdut.xrect.xbias.vt)={vstart}
+ v(xdut.xrect.n1)={vstart/6}   v(xdut.xrect.n2)={2*vstart/6} v(xdut.xrect.n3)={3*vstart/6}
+ v(xdut.xrect.n4)={4*vstart/6} v(xdut.xrect.n5)={5*vstart/6}

* ---- batteries and flying capacitors -------------------------------------------
.ic v(xdut.xrect.x1.ng)={vbn0}              v(xdut.xrect.x1.tn)={vbn0} v(xdut.xrect.x1.bn)=0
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

* ---- battery probes ------------------------------------------------------------
* Bench-side sensors across each battery, outside the IP.
Eb_n1  b_n1  0  xdut.xrect.x1.ng  0               1
Eb_n2  b_n2  0  xdut.xrect.x2.ng  xdut.xrect.n1   1
Eb_n3  b_n3  0  xdut.xrect.x3.ng  xdut.xrect.n2   1
Eb_n4  b_n4  0  xdut.xrect.x4.ng  xdut.xrect.n3   1
Eb_n5  b_n5  0  xdut.xrect.x5.ng  xdut.xrect.n4   1
Eb_n6  b_n6  0  xdut.xrect.x6.ng  xdut.xrect.n5   1
Eb_p1  b_p1  0  xdut.xrect.n1     xdut.xrect.x1.pg  1
Eb_p2  b_p2  0  xdut.xrect.n2     xdut.xrect.x2.pg  1
Eb_p3  b_p3  0  xdut.xrect.n3     xdut.xrect.x3.pg  1
Eb_p4  b_p4  0  xdut.xrect.n4     xdut.xrect.x4.pg  1
Eb_p5  b_p5  0  xdut.xrect.n5     xdut.xrect.x5.pg  1
Eb_p6  b_p6  0  vdd               xdut.xrect.x6.pg  1
Eb_bn  bus_n 0  xdut.xrect.vbn    0               1
Eb_bp  bus_p 0  vdd               xdut.xrect.vbp  1
.save v(b_n1) v(b_n2) v(b_n3) v(b_n4) v(b_n5) v(b_n6)
.save v(b_p1) v(b_p2) v(b_p3) v(b_p4) v(b_p5) v(b_p6) v(bus_n) v(bus_p)
.save v(vdd) v(xdut.xrect.xbias.vrn) v(xdut.xrect.xbias.vrp)
