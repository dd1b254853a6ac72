* ----------------------------------------------------------------------------
* porhold.sp  Power-on reset hold after a rail step
* ----------------------------------------------------------------------------
.param vdd   = 1.5
.param tedge = 10n

* rail: 0 to vdd in tedge
Vsup  sup  0    pwl(0 0 {tedge} {vdd})
Rsup  sup  vdd  100

Xdut  vdd  0    por_n  por
Cpor  por_n  0    10f    $ envdet and decoder inputs

.control
set num_threads=1
tran 1n 6u 0 2n

* hold: from the rail at 90% to POR_N's first rise through half the rail
* A missing edge prints 0 (a fail).
let vr = v(vdd)
let vp = v(por_n)
let tt = time
let n = length(tt)
let vfin = vr[n-1]
let t_rail = 0
let t_release = 0
let k = 1
while k < n
  if t_rail = 0
    if vr[k] > 0.9*vfin
      let t_rail = tt[k]
    end
  end
  if t_release = 0
    if vp[k] > vr[k]/2
      if vp[k-1] <= vr[k-1]/2
        let t_release = tt[k]
      end
    end
  end
  let k = k + 1
end
let t_hold_us = 0
if t_release > t_rail
  let t_hold_us = (t_release - t_rail)*1e6
end
echo "t_hold_us = $&t_hold_us"

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
