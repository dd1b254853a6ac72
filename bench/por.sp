* ----------------------------------------------------------------------------
* por.sp  Power-on reset release and re-assert levels
* ----------------------------------------------------------------------------
.param vdd   = 1.5
.param tramp = 1e-3
.param tfall = 200u

* rail: up in tramp, hold, down in tfall
Vsup  sup  0    pwl(0 0 {tramp} {vdd} {tramp+20u} {vdd} {tramp+20u+tfall} 0)
Rsup  sup  vdd  100

Xdut  vdd  0    por_n  por
Cpor  por_n  0    10f    $ envdet and decoder inputs

.control
set num_threads=1
let tr   = @vsup[pwl][2]
let tend  = @vsup[pwl][6]
let tstep = tr/1000
let tmax  = tr/500
tran $&tstep $&tend 0 $&tmax

* release: first rise of POR_N through half the rail after the rail passes 0.2 V
* re-assert: first fall of POR_N under half the rail on the way down
* Both are searched point by point, so a missing edge prints 0 (a fail).
let tdown = @vsup[pwl][4]
let vr = v(vdd)
let vp = v(por_n)
let tt = time
let n = length(tt)
let v_release_v = 0
let v_reassert_v = 0
let armed = 0
let k = 1
while k < n
  if armed = 0
    if vr[k] > 0.2
      let armed = 1
    end
  else
    if v_release_v = 0
      if vp[k] > vr[k]/2
        if vp[k-1] <= vr[k-1]/2
          let v_release_v = vr[k]
        end
      end
    end
  end
  if tt[k] > tdown
    if v_reassert_v = 0
      if vp[k] < vr[k]/2
        let v_reassert_v = vr[k]
      end
    end
  end
  let k = k + 1
end
echo "v_release_v = $&v_release_v"
echo "v_reassert_v = $&v_reassert_v"

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
