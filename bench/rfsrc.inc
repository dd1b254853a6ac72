* ----------------------------------------------------------------------------
* rfsrc.inc  50 ohm RF source, ASK envelope, L-match
* ----------------------------------------------------------------------------
* The deck gives .param prf_dbm and fin, and the envelope as node env (1 = full
* carrier, 0.2 = 80% ASK low). P_avail = A^2/400 with A the open-circuit peak.

.param arf = {sqrt(0.4*pwr(10, prf_dbm/10))}

* RF time steps, as fractions of the carrier period
* PCE and the clamp take 1/20, within 0.1 point of PCE at 1/40. Start-up from
* zero takes 1/30, because a coarser step reads the early rail high. Benches
* that judge timing or current (demod, system, iq) take 1/10, whose delays
* came 9 to 12 ns later than at 1/20; the system bench was not compared.
.param   rf_step        = {1/(20*fin)}
.param   rf_step_start  = {1/(30*fin)}
.param   rf_step_timing = {1/(10*fin)}
.csparam rf_step        = {rf_step}
.csparam rf_step_start  = {rf_step_start}
.csparam rf_step_timing = {rf_step_timing}

Bsrc  src  0    V = {arf}*v(env)*sin(6.283185307*{fin}*time)
Rsrc  src  ant  50

.include bench/lmatch.inc
