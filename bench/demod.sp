* ----------------------------------------------------------------------------
* demod.sp  ASK demodulator delay and bit errors, whole IP
* ----------------------------------------------------------------------------
.param fin = 915e6
.param vdd = 1.5
.param prf_dbm = -10.7
.param pav_uw  = {1e3*pwr(10,prf_dbm/10)}

* pulse: envelope 50% points of the falling and rising edges
.param tf50  = 3.6u
.param tr50  = 5.6u
.param tedge = 0.25u

.include spice/elard_fe.spice
.include spice/demod.spice
.include bench/rfsrc.inc

* rail from a bench source, so the real POR releases on a ramp
Vsup  vdd  0  pwl(0 0 0.5u {vdd})

* envelope: CW, one 2 us low pulse at 80% depth, 0.2 us 10-90% edges
Venv  env  0  pwl(0 1 {tf50-tedge/2} 1 {tf50+tedge/2} 0.2 {tr50-tedge/2} 0.2 {tr50+tedge/2} 1)

Xdut  rf  vdd  0  por_n  clk  dout  elard_fe

.save v(dout) v(env) v(vdd) v(por_n)

.control
set num_threads=1
tran 1n 6u 0 27p
linearize v(dout) v(env)

* Delays run from the 10% point of each envelope edge, 0.1 us before its
* midpoint: a strong carrier trips the detector before the midpoint.
* Edges of DOUT through vdd/2 are counted point by point on a 1 ns grid.
let vh    = @vsup[pwl][3]/2
let tf    = 3.5e-6
let tr    = 5.5e-6
let tt    = time
let vd    = v(dout)
let n     = length(tt)
let nfall = 0
let nrise = 0
let dfall = 10
let drise = 10
let k = 1
while k < n
  if tt[k] > tf - 0.5e-6
    if vd[k] < vh
      if vd[k-1] >= vh
        let nfall = nfall + 1
        if nfall = 1
          let dfall = (tt[k] - tf)*1e6
        end
      end
    end
    if vd[k] >= vh
      if vd[k-1] < vh
        let nrise = nrise + 1
        if nrise = 1
          let drise = (tt[k] - tr)*1e6
        end
      end
    end
  end
  let k = k + 1
end

* errors: DOUT low before the pulse, missing or extra edges, late edges,
* DOUT low at the end
let bit_errors = 0
meas tran d_before find v(dout) at=3.1e-6
if d_before < vh
  let bit_errors = bit_errors + 1
end
let bit_errors = bit_errors + abs(nfall - 1) + abs(nrise - 1)
if dfall > 1
  let bit_errors = bit_errors + 1
end
if dfall < 0
  let bit_errors = bit_errors + 1
end
if drise > 1
  let bit_errors = bit_errors + 1
end
if drise < 0
  let bit_errors = bit_errors + 1
end
if vd[n-1] < vh
  let bit_errors = bit_errors + 1
end
let t_fall_us = dfall
let t_rise_us = drise
echo "t_fall_us = $&t_fall_us"
echo "t_rise_us = $&t_rise_us"
echo "bit_errors = $&bit_errors"
.endc
.end
