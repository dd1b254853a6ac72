* ----------------------------------------------------------------------------
* demod.spice  ASK demodulator: envelope detector into comparator
* ----------------------------------------------------------------------------
.subckt demod RF VDD VSS IB_ENV IB_CMP POR_N RDY DOUT

Xenv   RF VDD VSS IB_ENV POR_N RDY ENV REF   envdet
Xcmp   VDD VSS IB_CMP ENV REF DOUT           hcomp

.ends demod
