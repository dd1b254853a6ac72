* ----------------------------------------------------------------------------
* lmatch.inc  L-match, tuned once at 915 MHz, tt
* ----------------------------------------------------------------------------
* Series inductor off-core with Q 30 at 915 MHz, shunt capacitor and pad at RF.
* Tuned for 0.66 kOhm, near the geometric mean of the rectifier's input
* resistance at -5 dBm and at sensitivity. The design notes record the tuning.

.param lm_l    = 32n
.param lm_rs   = {6.283185307*915e6*lm_l/30}
.param lm_c    = 0.41p
.param lm_cpad = 0.1p

Lm    ant  lmx  {lm_l}
Rlm   lmx  rf   {lm_rs}
Cm    rf   0    {lm_c}
Cpad  rf   0    {lm_cpad}
