* ELARD quiescent currents of the blocks on a fixed rail, RF CW
* ----------------------------------------------------------------------------
* iq.sp  supply current of each block, whole PH1 periods
* ----------------------------------------------------------------------------
* The front end is wired as in elard_fe, with a 0 V sense source in each
* block's supply. The rail ramps up in 1 us, so that no block starts from a
* step; currents are averaged over PH1 rise 3 to PH1 rise 5.

.param fin     = 915e6
.param prf_dbm = -10.7

.include spice/demod.spice
.include bench/rfsrc.inc

* rail and RF
.csparam vrail = {vdd}
Vdd     vdd  0  pwl(0 0 1u {vdd})
Venv    env  0  dc 1

* blocks with their supply sense sources
Vs_rect   vdd  s_rect   0
Vs_lim    vdd  s_lim    0
Vs_bias   vdd  s_bias   0
Vs_ring   vdd  s_ring   0
Vs_por    vdd  s_por    0
Vs_demod  vdd  s_demod  0
Xrect   rf s_rect  0 ph1 ph2 ph1b ph2b ib_rec          rect_array
Xlim    s_lim  0                                    limiter
Xbias   s_bias 0 ib_ring ib_env ib_cmp ib_rec       ibias
Xring   s_ring 0 ib_ring ph1 ph2 ph1b ph2b clk      ring_osc
Xpor    s_por  0 por_n                              por
Xdemod  rf s_demod 0 ib_env ib_cmp por_n por_n dout demod

.save v(ph1) i(vs_rect) i(vs_lim) i(vs_bias) i(vs_ring) i(vs_por) i(vs_demod)

.control
set num_threads=1
tran 5n 9u 0 $&rf_step_timing uic
let half = 0.5*vrail
meas tran t_start when v(ph1)=$&half rise=3
meas tran t_stop  when v(ph1)=$&half rise=5
meas tran i_ring  avg i(vs_ring)  from=$&t_start to=$&t_stop
meas tran i_bias  avg i(vs_bias)  from=$&t_start to=$&t_stop
meas tran i_por   avg i(vs_por)   from=$&t_start to=$&t_stop
meas tran i_demod avg i(vs_demod) from=$&t_start to=$&t_stop
meas tran i_lim   avg i(vs_lim)   from=$&t_start to=$&t_stop
meas tran i_rect  avg i(vs_rect)  from=$&t_start to=$&t_stop
let blocks = 1e6*(i_ring + i_bias + i_por + i_demod)
let ring   = 1e6*i_ring
let bias   = 1e6*i_bias
let por    = 1e6*i_por
let demod  = 1e6*i_demod
let lim    = 1e6*i_lim
let rect   = 1e6*i_rect
echo "i_blocks_ua = $&blocks"
echo "i_ring_ua = $&ring"
echo "i_bias_ua = $&bias"
echo "i_por_ua = $&por"
echo "i_demod_ua = $&demod"
echo "i_lim_ua = $&lim"
echo "i_rect_ua = $&rect"

* ngspice user time of this run
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
