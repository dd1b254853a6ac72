* resistor.sp  50 ohm source into a 150 ohm load, PCE 75%
.param arf = 0.2
Bsrc  src  0    V = {arf}*sin(6.283185307*915e6*time)
Rsrc  src  out  50
Vload out  ld   0
Rload ld   0    150
Vclk  ph1  0    pulse(0 1.2 0 1n 1n 0.5u 1u)
.control
set num_threads=1
tran 25p 3.2u 0 25p
let vout = v(out)
let iout = i(vload)
let clk  = v(ph1)
let src  = v(src)
set wr_singlescale
set wr_vecnames
wrdata resistor.dat src vout iout clk
.endc
.end
