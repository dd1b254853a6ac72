* ----------------------------------------------------------------------------
* demod.sp  ASK demodulator delay and bit errors, whole IP
* ----------------------------------------------------------------------------
.param fin     = 915e6
.param vdd     = 1.5
.param prf_dbm = -10.7

* ---- timing ------------------------------------------------------------------
* tlow must come after REF's release at every corner: the deck counts an
* error where it does not.
.param tramp   = 0.5u
.param tlow    = 3.0u
.param twidth  = 2.0u
.param tedge   = 0.25u
.param tafter  = 1.0u
.param tlate   = 0.5u

* Each edge's ramp starts one tenth of tedge before its 10% point.
.param tstart  = {tlow - tedge/10}
.param tstop   = {tlow + twidth + tafter}

.csparam tstart = {tstart}
.csparam tlow   = {tlow}
.csparam twidth = {twidth}
.csparam tlate  = {tlate}
.csparam tstop  = {tstop}
.csparam vrail  = {vdd}
.csparam pin    = {prf_dbm}

.include spice/elard_fe.spice
.include spice/demod.spice
.include bench/rfsrc.inc

* ---- stimulus ----------------------------------------------------------------
* rail from a bench source, so the real POR releases on a ramp
Vsup  vdd  0  pwl(0 0 {tramp} {vdd})

* CW, one 2 us low at 80% depth, 0.2 us 10-90% edges
Venv  env  0  pwl(0 1 {tstart} 1 {tstart+tedge} 0.2
+                 {tstart+twidth} 0.2 {tstart+twidth+tedge} 1)

Xdut  rf  vdd  0  por_n  clk  dout  elard_fe

.save v(dout) v(env) v(vdd) v(xdut.xdemod.xenv.byp) v(xdut.xdemod.env) v(xdut.xdemod.ref)

.control
set num_threads=1
tran 1n $&tstop 0 $&rf_step_timing
linearize v(dout) v(xdut.xdemod.xenv.byp) v(xdut.xdemod.env) v(xdut.xdemod.ref)

* ---- reference release -------------------------------------------------------
let vh = vrail/2
meas tran t_release when v(xdut.xdemod.xenv.byp)=$&vh fall=last

* ---- detector levels ---------------------------------------------------------
* offset at CW just before the fall, step to the end of the low
let t_high = tstart
let t_low  = tstart + twidth
meas tran env_high find v(xdut.xdemod.env) at=$&t_high
meas tran ref_high find v(xdut.xdemod.ref) at=$&t_high
meas tran env_low  find v(xdut.xdemod.env) at=$&t_low
let offset_mv = 1e3*(env_high - ref_high)
let step_mv   = 1e3*(env_high - env_low)

* ---- DOUT edges from the release ---------------------------------------------
* Delays run from the 10% point of each envelope edge: a strong carrier
* trips the detector before the midpoint.
let t_fall   = tlow
let t_rise   = tlow + twidth
let times    = time
let dout     = v(dout)
let bypass   = v(xdut.xdemod.xenv.byp)
let count    = length(times)
let falls    = 0
let rises    = 0
let answers  = 0
let reengage = 0
let dfall    = 0
let drise    = 0
let k = 1
while k < count
  if times[k] > t_release
    if dout[k] < vh
      if dout[k-1] >= vh
        let falls = falls + 1
        if falls = 1
          let dfall = times[k] - t_fall
        end
      end
    end
    if dout[k] >= vh
      if dout[k-1] < vh
        let rises = rises + 1
        if falls > 0
          let answers = answers + 1
          if answers = 1
            let drise = times[k] - t_rise
          end
        end
      end
    end
    if bypass[k] >= vh
      if bypass[k-1] < vh
        let reengage = reengage + 1
      end
    end
  end
  let k = k + 1
end

* ---- bit errors --------------------------------------------------------------
* A delay outside 0 to tlate is an error, and so is each missing or extra edge.
let bit_errors = abs(falls - 1) + abs(rises - 1) + reengage
if t_release > t_fall
  let bit_errors = bit_errors + 1
end
if falls > 0
  if dfall < 0
    let bit_errors = bit_errors + 1
  end
  if dfall > tlate
    let bit_errors = bit_errors + 1
  end
end
if answers > 0
  if drise < 0
    let bit_errors = bit_errors + 1
  end
  if drise > tlate
    let bit_errors = bit_errors + 1
  end
end

* Only a delay that was seen is printed, so a missing edge leaves its row
* without a figure.
echo "pin_dbm = $&pin"
let t_release_us = t_release*1e6
echo "t_release_us = $&t_release_us"
if falls > 0
  let t_fall_us = dfall*1e6
  echo "t_fall_us = $&t_fall_us"
end
if answers > 0
  let t_rise_us = drise*1e6
  echo "t_rise_us = $&t_rise_us"
end
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"
echo "bit_errors = $&bit_errors"

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
