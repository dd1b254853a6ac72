* ----------------------------------------------------------------------------
* rfsrc.inc  50 ohm RF source, ASK envelope, L-match
* ----------------------------------------------------------------------------
* The deck gives .param prf_dbm and fin, and the envelope as node env (1 = full
* carrier, 0.2 = 80% ASK low). P_avail = A^2/400 with A the open-circuit peak.

.param arf = {sqrt(0.4*pwr(10, prf_dbm/10))}

* RF time step, one for every RF deck
.param   rf_step = {1/(20*fin)}
.csparam rf_step = {rf_step}

Bsrc  src  0    V = {arf}*v(env)*sin(6.283185307*{fin}*time)
Rsrc  src  ant  50

.include bench/lmatch.inc
