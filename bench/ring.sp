* ----------------------------------------------------------------------------
* ring.sp  ring oscillator and bias on a forced rail
* ----------------------------------------------------------------------------
.param tstop = 16u

* rail
Vrail  src  0      PWL(0 0 1u {vdd})
Rrail  src  VDD    10
Vring  VDD  vring  0

* bias and ring
Xbias  VDD   0 ib_ring ib_env ib_cmp ib_rec  ibias
Xring  vring 0 ib_ring ph1 ph2 ph1b ph2b clk  ring_osc

* rectifier switches and clock load
C1  ph1   0  30f
C2  ph2   0  30f
C3  ph1b  0  30f
C4  ph2b  0  30f
C5  clk   0  10f

* other consumer diodes
XL2  ib_env ib_env VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XL3  ib_cmp ib_cmp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XL4  ib_rec ib_rec VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.csparam vrail = {vdd}
.csparam tend  = {tstop}
.tran 0.1n {tstop} 0 0.25n uic
.save v(VDD) v(clk) v(ph1) v(ph2) i(Vring)

.control
set num_threads=1
run

* levels and the settled half of the run
let vlo   = 0.1 * vrail
let vmid  = 0.5 * vrail
let vhi   = 0.9 * vrail
let tfrom = 0.5 * tend

* Every edge list is filled by measures that end in one failure: tx takes a
* sentinel before each, so a failed search never leaves an old time behind.

* clock edges
let rmid = vector(400)
let nmid = 0
let go = 1
while go
  let tx = -1
  meas tran tx when v(clk)=$&vmid rise=$&nmid+1 from=$&tfrom
  if tx > 0
    let rmid[nmid] = tx
    let nmid = nmid + 1
  else
    let go = 0
  end
  if nmid > 398
    let go = 0
  end
end
let rhi = vector(400)
let nhi = 0
let go = 1
while go
  let tx = -1
  meas tran tx when v(clk)=$&vhi rise=$&nhi+1 from=$&tfrom
  if tx > 0
    let rhi[nhi] = tx
    let nhi = nhi + 1
  else
    let go = 0
  end
  if nhi > 398
    let go = 0
  end
end

* clock frequency over whole periods
let fclk_mhz = 0
if nmid > 1
  let fclk_mhz = (nmid - 1) / (rmid[nmid-1] - rmid[0]) / 1e6
end

* swing over the last whole cycles: a fall through 10% between two rises through 90%
let ring_swing_pct = 0
if nhi > 1
  let ta = rhi[0]
  let tb = rhi[nhi-1]
  let tx = -1
  meas tran tx when v(clk)=$&vlo fall=1 from=$&ta
  if tx > 0
    if tx < tb
      meas tran cmax max v(clk) from=$&ta to=$&tb
      meas tran cmin min v(clk) from=$&ta to=$&tb
      let ring_swing_pct = 100 * (cmax - cmin) / vrail
    end
  end
end

* phase high times, above 10% of the rail
let a1 = vector(100)
let b1 = vector(100)
let n1 = 0
let a2 = vector(100)
let b2 = vector(100)
let n2 = 0
let tx = -1
meas tran tx when v(ph1)=$&vlo fall=1 from=$&tfrom
let ty = -1
meas tran ty when v(ph1)=$&vlo rise=1 from=$&tfrom
if tx > 0
  if ty < 0 | tx < ty
    let a1[0] = tfrom
    let b1[0] = tx
    let n1 = 1
  end
end
let k = 1
let go = 1
while go
  let ty = -1
  meas tran ty when v(ph1)=$&vlo rise=$&k from=$&tfrom
  if ty > 0
    let tx = -1
    meas tran tx when v(ph1)=$&vlo fall=1 from=$&ty
    let a1[n1] = ty
    let b1[n1] = tend
    if tx > 0
      let b1[n1] = tx
    end
    let n1 = n1 + 1
    let k = k + 1
  else
    let go = 0
  end
  if n1 > 98
    let go = 0
  end
end
let tx = -1
meas tran tx when v(ph2)=$&vlo fall=1 from=$&tfrom
let ty = -1
meas tran ty when v(ph2)=$&vlo rise=1 from=$&tfrom
if tx > 0
  if ty < 0 | tx < ty
    let a2[0] = tfrom
    let b2[0] = tx
    let n2 = 1
  end
end
let k = 1
let go = 1
while go
  let ty = -1
  meas tran ty when v(ph2)=$&vlo rise=$&k from=$&tfrom
  if ty > 0
    let tx = -1
    meas tran tx when v(ph2)=$&vlo fall=1 from=$&ty
    let a2[n2] = ty
    let b2[n2] = tend
    if tx > 0
      let b2[n2] = tx
    end
    let n2 = n2 + 1
    let k = k + 1
  else
    let go = 0
  end
  if n2 > 98
    let go = 0
  end
end

* least gap between any PH1 and any PH2 high time; a phase that never goes high scores as full overlap
let gap = -1
if n1 > 0 & n2 > 0
  let gap = tend
  let i = 0
  while i < n1
    let j = 0
    while j < n2
      let sep = a2[j] - b1[i]
      if a1[i] - b2[j] > sep
        let sep = a1[i] - b2[j]
      end
      if sep < gap
        let gap = sep
      end
      let j = j + 1
    end
    let i = i + 1
  end
else
  let gap = -1e-3
end
let phase_overlap_ns = gap * 1e9

* ring supply current over whole CLK/4 periods (PH1 rise to PH1 rise)
let i_ring_ua = 0
if n1 > 1
  let ta = a1[0]
  if ta = tfrom
    let ta = a1[1]
  end
  let tb = a1[n1-1]
  if tb > ta
    meas tran iavg avg i(Vring) from=$&ta to=$&tb
    let i_ring_ua = iavg * 1e6
  end
end

print fclk_mhz
print ring_swing_pct
print phase_overlap_ns
print i_ring_ua

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
