* ----------------------------------------------------------------------------
* biasdip.sp  ibias restart after a rail dip
* ----------------------------------------------------------------------------
.param vtop  = 1.2
.param vdip  = 0.5
.param vback = 0.9
.param tedge = 1u
.param thold = 5u

* rail: up, down to vdip, back to vback
.param tdown = {tedge + 8u}
.param tlow  = {thold}
.param tup   = {tdown + tedge + tlow}
.param tstop = {tup + tedge + 8u}
Vramp  src  0    PWL(0 0 {tedge} {vtop} {tdown} {vtop} {tdown+tedge} {vdip}
+                    {tup} {vdip} {tup+tedge} {vback})
Rramp  src  VDD  10

* reference
Xbias  VDD 0 ib_ring ib_env ib_cmp ib_rec  ibias

* consumer diodes
Vs1  d1 ib_ring 0
Vs2  d2 ib_env  0
Vs3  d3 ib_cmp  0
Vs4  d4 ib_rec  0
XL1  d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XL2  d2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XL3  d3 d3 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XL4  d4 d4 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.csparam tfall = {tdown}
.csparam tret  = {tup}
.csparam tend  = {tstop}
.csparam vret  = {vback}
.tran 1n {tstop} 0 10n uic
.save v(VDD) i(Vs1) i(Vs2) i(Vs3) i(Vs4) i(Vramp)

.control
set num_threads=1
run
let isink = i(Vs1) + i(Vs2) + i(Vs3) + i(Vs4)
let irail = -i(Vramp)

* before the dip and once back
let tpre  = tfall - 1e-6
let tpre2 = tfall
let tavg  = tend - 1e-6
meas tran ipre avg isink from=$&tpre to=$&tpre2
meas tran ifin avg isink from=$&tavg to=$&tend
let tlow = tret - 1e-6
meas tran idip avg isink from=$&tlow to=$&tret
meas tran itot avg irail from=$&tavg to=$&tend

* rail back at 90% of its level
let v90 = 0.9 * vret
let t90 = -1
meas tran t90 when v(VDD)=$&v90 rise=1 from=$&tret

* last exit from the 10% band
let ihi = 1.1 * ifin
let ilo = 0.9 * ifin
let thi = -1
let tlo = -1
meas tran thi when isink=$&ihi cross=LAST
meas tran tlo when isink=$&ilo cross=LAST

* A reference that stays off leaves a leakage-sized current: score it as far out.
let tout = thi
if tlo > thi
  let tout = tlo
end
let restart = (tout - t90) * 1e6
if restart < 0
  let restart = 0
end
if ifin < 20n
  let restart = 1000
end
if t90 < 0
  let restart = 1000
end
let t_restart_us  = restart
let i_sink_na     = ifin * 1e9 / 4
let i_sink_pre_na = ipre * 1e9 / 4
let i_bias_ua     = itot * 1e6
print t_restart_us
print i_sink_na
print i_sink_pre_na
let i_sink_dip_na = idip * 1e9 / 4
print i_sink_dip_na
print i_bias_ua

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
