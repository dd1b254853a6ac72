* ----------------------------------------------------------------------------
* railstart.inc  physical start of a whole-IP deck from vstart
* ----------------------------------------------------------------------------
* The deck gives .param vstart, names the front end Xdut and runs with uic.
* Stage k's output starts at k/6 of the rail, every battery and flying
* capacitor empty, each switch gate at its own source. All else starts at 0.

* ---- rail and stage nodes ----------------------------------------------------
.ic v(vdd) = {vstart}
.ic v(xdut.xrect.n1) = {1*vstart/6}
.ic v(xdut.xrect.n2) = {2*vstart/6}
.ic v(xdut.xrect.n3) = {3*vstart/6}
.ic v(xdut.xrect.n4) = {4*vstart/6}
.ic v(xdut.xrect.n5) = {5*vstart/6}

* ---- switch gates on their sources, batteries and flying capacitors empty ----
.ic v(xdut.xrect.x1.ng) = 0              v(xdut.xrect.x1.tn) = 0              v(xdut.xrect.x1.bn) = 0              v(xdut.xrect.x1.x) = 0
.ic v(xdut.xrect.x1.pg) = {1*vstart/6}   v(xdut.xrect.x1.tp) = {1*vstart/6}   v(xdut.xrect.x1.bp) = {1*vstart/6}
.ic v(xdut.xrect.x2.ng) = {1*vstart/6}   v(xdut.xrect.x2.tn) = {1*vstart/6}   v(xdut.xrect.x2.bn) = {1*vstart/6}   v(xdut.xrect.x2.x) = {1*vstart/6}
.ic v(xdut.xrect.x2.pg) = {2*vstart/6}   v(xdut.xrect.x2.tp) = {2*vstart/6}   v(xdut.xrect.x2.bp) = {2*vstart/6}
.ic v(xdut.xrect.x3.ng) = {2*vstart/6}   v(xdut.xrect.x3.tn) = {2*vstart/6}   v(xdut.xrect.x3.bn) = {2*vstart/6}   v(xdut.xrect.x3.x) = {2*vstart/6}
.ic v(xdut.xrect.x3.pg) = {3*vstart/6}   v(xdut.xrect.x3.tp) = {3*vstart/6}   v(xdut.xrect.x3.bp) = {3*vstart/6}
.ic v(xdut.xrect.x4.ng) = {3*vstart/6}   v(xdut.xrect.x4.tn) = {3*vstart/6}   v(xdut.xrect.x4.bn) = {3*vstart/6}   v(xdut.xrect.x4.x) = {3*vstart/6}
.ic v(xdut.xrect.x4.pg) = {4*vstart/6}   v(xdut.xrect.x4.tp) = {4*vstart/6}   v(xdut.xrect.x4.bp) = {4*vstart/6}
.ic v(xdut.xrect.x5.ng) = {4*vstart/6}   v(xdut.xrect.x5.tn) = {4*vstart/6}   v(xdut.xrect.x5.bn) = {4*vstart/6}   v(xdut.xrect.x5.x) = {4*vstart/6}
.ic v(xdut.xrect.x5.pg) = {5*vstart/6}   v(xdut.xrect.x5.tp) = {5*vstart/6}   v(xdut.xrect.x5.bp) = {5*vstart/6}
.ic v(xdut.xrect.x6.ng) = {5*vstart/6}   v(xdut.xrect.x6.tn) = {5*vstart/6}   v(xdut.xrect.x6.bn) = {5*vstart/6}   v(xdut.xrect.x6.x) = {5*vstart/6}
.ic v(xdut.xrect.x6.pg) = {vstart}       v(xdut.xrect.x6.tp) = {vstart}       v(xdut.xrect.x6.bp) = {vstart}
