* stress test deck: two-level hierarchy, known terminal voltages
* ----------------------------------------------------------------------------
* stress_deck.sp  known answers for measure/stress.tcl
* ----------------------------------------------------------------------------
* Stand-in device subcircuits carry the kit's names with resistors between
* the terminals, so the deck runs without the kit. The largest 1.8 V pair is
* the gate of XN2 at 2.477 V against its source at -0.25 V (2.727 V); the
* 5 V device XHV sees 3 V and must be left out.

.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1
Rds d s 1meg
Rgb g b 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b L=1 W=1 nf=1
Rds d s 1meg
Rgb g b 1meg
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b L=1 W=1 nf=1
Rds d s 1meg
Rgb g b 1meg
.ends

.subckt leaf top mid bot
XP1 mid top top top sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1
+ nf=1
XN2 bot mid bot bot sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt pair top bot
Xa top inner bot leaf
Ra top inner 1k
Rb inner bot 10k
XHV top bot 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends

Vtop  vt  0  pwl(0 0 1n 2.75 2n 2.75)
Vbot  vb  0  -0.25
Xdut  vt  vb  pair

.control
tran 0.1n 2n
source stress_meas.ctl
.endc
.end
