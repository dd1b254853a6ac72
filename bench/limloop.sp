* ----------------------------------------------------------------------------
* limloop.sp  Limiter loop gain while clamping, double injection
* ----------------------------------------------------------------------------
* The loop closes through two nodes, the rail and the shunt gate (xdut.n1).
* A test current is injected into each in turn; the return ratio of the
* two-node loop is T = -z12*z21/(z11*z22) from the four transfer impedances.
.param ilim = 1e-4

Ilim  0  vdd      {ilim}
Crl   vdd  0      2p
Xdut  vdd  0      limiter

* test currents
Iy    0  vdd      dc 0 ac 0
Ix    0  xdut.n1  dc 0 ac 1

.control
set num_threads=1
op
print v(vdd)
ac dec 40 1e3 1e11
let z11 = v(xdut.n1)
let z21 = v(vdd)
alter @Ix[acmag] = 0
alter @Iy[acmag] = 1
ac dec 40 1e3 1e11
let z12 = v(xdut.n1)
let z22 = v(vdd)
let tl  = -(z12*ac1.z21)/(ac1.z11*z22)
let tm  = mag(tl)
let tp  = 180/pi*cph(tl)

* phase margin at the first unity crossing; no crossing prints 180
let n = length(tm)
let pm_deg = 180
let found = 0
let k = 1
while k < n
  if found = 0
    if tm[k] < 1
      if tm[k-1] >= 1
        let pm_deg = 180 + tp[k]
        let found = 1
      end
    end
  end
  let k = k + 1
end
let t_dc = tm[0]
echo "t_dc = $&t_dc"
echo "pm_deg = $&pm_deg"

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
