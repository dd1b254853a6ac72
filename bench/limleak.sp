* ----------------------------------------------------------------------------
* limleak.sp  Limiter current on a fixed rail
* ----------------------------------------------------------------------------
.param vdd = 1.2

Vdd   vdd  0  {vdd}
Xdut  vdd  0  limiter

.control
set num_threads=1
tran 10n 4u
meas tran i_avg avg i(Vdd) from=2u to=4u
let i_lim_ua = -i_avg*1e6
echo "i_lim_ua = $&i_lim_ua"

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
