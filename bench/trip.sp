* ----------------------------------------------------------------------------
* trip.sp  hcomp trip points, hysteresis and delay
* ----------------------------------------------------------------------------
.param vdd   = 1.5
.param vcm   = 0.45
.param span  = 60e-3
.param tramp = 1.5e-3
.param vstep = 0
.param mode  = 0

* rail
.csparam vrail = {vdd}
Vsup  vdd  0  {vdd}

* IB_CMP as ibias gives it at tt: 20 nA, the 13%/V of a plain nA sink, wire load
Ibias  ib   0    20n
Rbias  ib   0    400meg
Cbias  ib   0    20f

* Inputs around the detector's common mode through the follower's impedance.
* mode 0: differential ramp up and back; mode 1: a 10 ns step from -span to vstep.
Vramp  d    ds   pwl(0 {-span*(1-mode)} 10u {-span*(1-mode)} {10u+tramp} {span*(1-mode)} {10u+2*tramp} {-span*(1-mode)})
Vstep  ds   0    pwl(0 {-span*mode} 10u {-span*mode} 10.01u {vstep*mode})
Bp     sp   0    v = {vcm} + v(d)/2
Bn     sn   0    v = {vcm} - v(d)/2
Rp     sp   inp  100k
Rn     sn   inn  100k

Xdut   vdd  0    ib  inp  inn  out  hcomp
Cout   out  0    15f    $ demodulator output and decoder input

.save v(out) v(d) i(vsup)

.control
set num_threads=1
tran 100n 3.01m 0 500n
let vh = vrail/2

* trip points
meas tran thi when v(out)=$&vh rise=1
meas tran tlo when v(out)=$&vh fall=1
meas tran dhi find v(d) at=thi
meas tran dlo find v(d) at=tlo
meas tran iq avg i(vsup) from=5u to=9u
let v_trip_hi_mv = dhi*1e3
let v_trip_lo_mv = dlo*1e3
let hyst_mv      = (dhi - dlo)*1e3
let i_cmp_na     = -iq*1e9
echo "v_trip_hi_mv = $&v_trip_hi_mv"
echo "v_trip_lo_mv = $&v_trip_lo_mv"
echo "hyst_mv = $&hyst_mv"
echo "i_cmp_na = $&i_cmp_na"

* delay at 20 mV of overdrive past each trip point; a new plot drops the vectors
let up = dhi + 20e-3
let dn = dlo - 20e-3
set vhalf = $&vh
set vup   = $&up
set vdn   = $&dn

alterparam mode = 1
alterparam vstep = $vup
reset
tran 1n 30u 0 5n
meas tran trise when v(out)=$vhalf rise=1
let t_rise_ns = (trise - 10e-6)*1e9
echo "t_rise_ns = $&t_rise_ns"

alterparam vstep = $vdn
alterparam span = -60e-3
reset
tran 1n 30u 0 5n
meas tran tfall when v(out)=$vhalf fall=1
let t_fall_ns = (tfall - 10e-6)*1e9
echo "t_fall_ns = $&t_fall_ns"

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
