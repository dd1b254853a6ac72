* ----------------------------------------------------------------------------
* elard_fe.spice  ELARD front end, whole IP
* ----------------------------------------------------------------------------
.subckt elard_fe RF VDD VSS POR_N CLK DOUT

* power
Xrect   RF VDD VSS PH1 PH2 PH1B PH2B IB_REC      rect_array
Xlim    VDD VSS                                   limiter

* bias and clock
Xbias   VDD VSS IB_RING IB_ENV IB_CMP IB_REC      ibias
Xring   VDD VSS IB_RING PH1 PH2 PH1B PH2B CLK     ring_osc

* reset and receiver
Xpor    VDD VSS POR_N                             por
* RDY on POR_N until rect_array makes its own bias-ready output
Xdemod  RF VDD VSS IB_ENV IB_CMP POR_N POR_N DOUT demod

.ends elard_fe
