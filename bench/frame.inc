* ----------------------------------------------------------------------------
* frame.inc  whole IP, physical 1.2 V start, Gen2 preamble envelope
* ----------------------------------------------------------------------------
.param fin     = 915e6
.param prf_dbm = -10.7
.param vstart  = 1.2

* ---- preamble ----------------------------------------------------------------
* tcw is the CW lead-in: it must cover the bias becoming ready and REF's
* release at every corner. Symbol lengths run between 50% points of falling
* edges, and every symbol ends in its tlow pulse.
.param tcw     = 4.0u
.param tdelim  = 12.5u
.param tari    = 6.25u
.param rtcal   = 15.6u
.param trcal   = 17.2u
.param tlow    = 2.0u
.param tedge   = 0.25u
.param tafter  = 1.0u

* 50% points of the edges
.param fall0   = {tcw + tedge/2}
.param rise0   = {fall0 + tdelim}
.param fall1   = {rise0 + tari - tlow}
.param rise1   = {fall1 + tlow}
.param fall2   = {rise1 + rtcal - tlow}
.param rise2   = {fall2 + tlow}
.param fall3   = {rise2 + trcal - tlow}
.param rise3   = {fall3 + tlow}
.param half    = {tedge/2}

* ends of the runs: the frame sync (delimiter, data-0, RTcal) or the preamble
.param tframe    = {rise2 + tedge/2 + tafter}
.param tpreamble = {rise3 + tedge/2 + tafter}

.include spice/demod.spice
.include spice/elard_fe.spice
.include bench/rfsrc.inc

* ---- stimulus and load -------------------------------------------------------
* 80% ASK, 0.2 us from 10% to 90%
Venv  env  0  pwl(0 1
+  {fall0-half} 1  {fall0+half} 0.2  {rise0-half} 0.2  {rise0+half} 1
+  {fall1-half} 1  {fall1+half} 0.2  {rise1-half} 0.2  {rise1+half} 1
+  {fall2-half} 1  {fall2+half} 0.2  {rise2-half} 0.2  {rise2+half} 1
+  {fall3-half} 1  {fall3+half} 0.2  {rise3-half} 0.2  {rise3+half} 1)

Xdut  rf vdd 0 por_n clk dout  elard_fe
Rl    vdd  0  200k
Cl    vdd  0  330p

.include bench/railstart.inc

.save v(vdd) v(env) v(por_n) v(clk) v(dout) v(xdut.xdemod.xenv.byp)
+     v(xdut.xdemod.env) v(xdut.xdemod.ref)
