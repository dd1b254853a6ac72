v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rect_bias.sch  battery replicas and bus followers
------------------------------------------------------------} -600 -400 0 0 0.3 0.3 {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=IB_REC}
C {opin.sym} -500 -210 0 0 {name=p4 lab=VBN}
C {opin.sym} -500 -180 0 0 {name=p5 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {IB_REC input, four units: 5 nA a unit} 80 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPI2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l8 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 440 30 2 0 {name=l9 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 440 0 2 0 {name=l10 sig_type=std_logic lab=VDD}
T {IB_REC input, four units: 5 nA a unit} 500 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPI3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 860 30 2 0 {name=l15 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 860 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {IB_REC input, four units: 5 nA a unit} 920 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPI4 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l20 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 1280 30 2 0 {name=l21 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 1280 0 2 0 {name=l22 sig_type=std_logic lab=VDD}
T {IB_REC input, four units: 5 nA a unit} 1340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPS1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 20 290 2 0 {name=l27 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 20 260 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {unit: nMOS replica feed, 5 nA} 80 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MPS2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l32 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 440 290 2 0 {name=l33 sig_type=std_logic lab=VND}
C {lab_pin.sym} 440 260 2 0 {name=l34 sig_type=std_logic lab=VDD}
T {unit: sink reference, 5 nA} 500 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MPK L=2 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=l38 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 860 290 2 0 {name=l39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 260 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {unit x4: VBP follower bias, 20 nA} 920 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MND L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 2 0 {name=l43 sig_type=std_logic lab=VND}
C {lab_pin.sym} 1240 260 0 0 {name=l44 sig_type=std_logic lab=VND}
C {lab_pin.sym} 1280 290 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 260 2 0 {name=l46 sig_type=std_logic lab=VSS}
T {sink reference} 1340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNK L=2 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 2 0 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=VND}
C {lab_pin.sym} 20 550 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {VBN follower bias, four units: 20 nA} 80 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MNS L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 2 0 {name=l55 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 400 520 0 0 {name=l56 sig_type=std_logic lab=VND}
C {lab_pin.sym} 440 550 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 520 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {pMOS replica sink, 5 nA} 500 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 520 0 0 {name=MNF1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 490 2 0 {name=l61 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 820 520 0 0 {name=l62 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 860 550 2 0 {name=l63 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 860 520 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {follower replica, one unit; L 0.5 for little DIBL} 920 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 2 0 {name=l67 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 1240 520 0 0 {name=l68 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 1280 550 2 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 520 2 0 {name=l70 sig_type=std_logic lab=VSS}
T {nMOS replica: the clamp device, 5 nA at the best nMOS level} 1340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1040 0 0 {name=MNF L=0.5 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1010 2 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1040 0 0 {name=l116 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1280 1070 2 0 {name=l117 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 1040 2 0 {name=l118 sig_type=std_logic lab=VSS}
T {VBN follower, 12 units: about 15 mV over the replica at the clamps load} 1340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MRP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 2 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l122 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 20 1330 2 0 {name=l123 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 20 1300 2 0 {name=l124 sig_type=std_logic lab=VDD}
T {pMOS replica, the clamp device: VSG near 0.3 V at 5 nA} 80 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1300 0 0 {name=MPF1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1270 2 0 {name=l127 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 400 1300 0 0 {name=l128 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 440 1330 2 0 {name=l129 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 440 1300 2 0 {name=l130 sig_type=std_logic lab=VRP}
T {follower replica, one unit of MPF; L 1 for little DIBL and leakage at ff, 70 C} 500 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1300 0 0 {name=MPF L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1270 2 0 {name=l133 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 1300 0 0 {name=l134 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 860 1330 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1300 2 0 {name=l136 sig_type=std_logic lab=VBP}
T {VBP follower, four units at 20 nA: holds the bus against the flying caps} 920 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1300 0 0 {name=CRN model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l139 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 1330 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {VBN reservoir, 0.5 pF} 1300 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=CRP model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1590 0 0 {name=l144 sig_type=std_logic lab=VBP}
T {VBP reservoir, 0.5 pF, to VDD} 40 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1560 0 0 {name=MPT L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1530 2 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1560 0 0 {name=l148 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 440 1590 2 0 {name=l149 sig_type=std_logic lab=VT}
C {lab_pin.sym} 440 1560 2 0 {name=l150 sig_type=std_logic lab=VDD}
T {unit: timer charge, 5 nA} 500 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1560 0 0 {name=CT model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1530 0 0 {name=l153 sig_type=std_logic lab=VT}
C {lab_pin.sym} 840 1590 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {timer, 64 fF: boost ends about 8 us after IB_REC flows} 880 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1560 0 0 {name=MIP1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1530 2 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1560 0 0 {name=l158 sig_type=std_logic lab=VT}
C {lab_pin.sym} 1280 1590 2 0 {name=l159 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 1560 2 0 {name=l160 sig_type=std_logic lab=VDD}
T {long: little crowbar current} 1340 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MIN1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 2 0 {name=l163 sig_type=std_logic lab=EN}
C {lab_pin.sym} -20 1820 0 0 {name=l164 sig_type=std_logic lab=VT}
C {lab_pin.sym} 20 1850 2 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1820 2 0 {name=l166 sig_type=std_logic lab=VSS}
T {long: little crowbar current} 80 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1820 0 0 {name=MIP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1790 2 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1820 0 0 {name=l170 sig_type=std_logic lab=EN}
C {lab_pin.sym} 440 1850 2 0 {name=l171 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 440 1820 2 0 {name=l172 sig_type=std_logic lab=VDD}
T {minimum} 500 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MIN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1790 2 0 {name=l175 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 1820 0 0 {name=l176 sig_type=std_logic lab=EN}
C {lab_pin.sym} 860 1850 2 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1820 2 0 {name=l178 sig_type=std_logic lab=VSS}
T {minimum} 920 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1820 0 0 {name=MSA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1790 2 0 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1820 0 0 {name=l182 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 1850 2 0 {name=l183 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1280 1820 2 0 {name=l184 sig_type=std_logic lab=VDD}
T {switch} 1340 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPS1B L=2 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 2 0 {name=l187 sig_type=std_logic lab=GN}
C {lab_pin.sym} -20 2080 0 0 {name=l188 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 20 2110 2 0 {name=l189 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 20 2080 2 0 {name=l190 sig_type=std_logic lab=VDD}
T {boost feed, 20 units} 80 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2080 0 0 {name=MNF1B L=0.5 W=4 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2050 2 0 {name=l193 sig_type=std_logic lab=DN}
C {lab_pin.sym} 400 2080 0 0 {name=l194 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 440 2110 2 0 {name=l195 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 440 2080 2 0 {name=l196 sig_type=std_logic lab=VSS}
T {boost: 20 units of MNF1} 500 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2080 0 0 {name=MSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2050 2 0 {name=l199 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 820 2080 0 0 {name=l200 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 2110 2 0 {name=l201 sig_type=std_logic lab=DN}
C {lab_pin.sym} 860 2080 2 0 {name=l202 sig_type=std_logic lab=VDD}
T {switch} 920 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2080 0 0 {name=MRB1 L=0.15 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2050 2 0 {name=l205 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 1240 2080 0 0 {name=l206 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 1280 2110 2 0 {name=l207 sig_type=std_logic lab=RBS}
C {lab_pin.sym} 1280 2080 2 0 {name=l208 sig_type=std_logic lab=VSS}
T {boost: 20 units of MR1} 1340 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2600 0 0 {name=MSC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2570 2 0 {name=l253 sig_type=std_logic lab=RBS}
C {lab_pin.sym} 1240 2600 0 0 {name=l254 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 2630 2 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2600 2 0 {name=l256 sig_type=std_logic lab=VSS}
T {switch} 1340 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2860 0 0 {name=MNFB L=0.5 W=4 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2830 2 0 {name=l259 sig_type=std_logic lab=FN}
C {lab_pin.sym} -20 2860 0 0 {name=l260 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 20 2890 2 0 {name=l261 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 2860 2 0 {name=l262 sig_type=std_logic lab=VSS}
T {boost follower, 20 units} 80 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2860 0 0 {name=MSD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2830 2 0 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2860 0 0 {name=l266 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 440 2890 2 0 {name=l267 sig_type=std_logic lab=FN}
C {lab_pin.sym} 440 2860 2 0 {name=l268 sig_type=std_logic lab=VDD}
T {switch} 500 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2860 0 0 {name=MNKB L=2 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2830 2 0 {name=l271 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 2860 0 0 {name=l272 sig_type=std_logic lab=VND}
C {lab_pin.sym} 860 2890 2 0 {name=l273 sig_type=std_logic lab=KN}
C {lab_pin.sym} 860 2860 2 0 {name=l274 sig_type=std_logic lab=VSS}
T {boost bias, 20 units: 100 nA} 920 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2860 0 0 {name=MSE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2830 2 0 {name=l277 sig_type=std_logic lab=KN}
C {lab_pin.sym} 1240 2860 0 0 {name=l278 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 2890 2 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2860 2 0 {name=l280 sig_type=std_logic lab=VSS}
T {switch} 1340 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3120 0 0 {name=MRPB L=1 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3090 2 0 {name=l283 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 3120 0 0 {name=l284 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 20 3150 2 0 {name=l285 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 20 3120 2 0 {name=l286 sig_type=std_logic lab=VDD}
T {boost: 20 units of MRP} 80 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3120 0 0 {name=MSF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3090 2 0 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 3120 0 0 {name=l290 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 440 3150 2 0 {name=l291 sig_type=std_logic lab=SP}
C {lab_pin.sym} 440 3120 2 0 {name=l292 sig_type=std_logic lab=VDD}
T {switch} 500 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3120 0 0 {name=MSG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3090 2 0 {name=l295 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 820 3120 0 0 {name=l296 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 3150 2 0 {name=l297 sig_type=std_logic lab=DP}
C {lab_pin.sym} 860 3120 2 0 {name=l298 sig_type=std_logic lab=VDD}
T {switch} 920 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 3120 0 0 {name=MPF1B L=1 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 3090 2 0 {name=l301 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1240 3120 0 0 {name=l302 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1280 3150 2 0 {name=l303 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1280 3120 2 0 {name=l304 sig_type=std_logic lab=VRP}
T {boost: 20 units of MPF1} 1340 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3380 0 0 {name=MNSB L=2 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3350 2 0 {name=l307 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -20 3380 0 0 {name=l308 sig_type=std_logic lab=VND}
C {lab_pin.sym} 20 3410 2 0 {name=l309 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 3380 2 0 {name=l310 sig_type=std_logic lab=VSS}
T {boost sink, 20 units} 80 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3380 0 0 {name=MSH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3350 2 0 {name=l313 sig_type=std_logic lab=SN}
C {lab_pin.sym} 400 3380 0 0 {name=l314 sig_type=std_logic lab=EN}
C {lab_pin.sym} 440 3410 2 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 3380 2 0 {name=l316 sig_type=std_logic lab=VSS}
T {switch} 500 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 3380 0 0 {name=MPFB L=1 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 3350 2 0 {name=l319 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 3380 0 0 {name=l320 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 860 3410 2 0 {name=l321 sig_type=std_logic lab=FP}
C {lab_pin.sym} 860 3380 2 0 {name=l322 sig_type=std_logic lab=VBP}
T {boost follower, 20 units} 920 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3380 0 0 {name=MSI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3350 2 0 {name=l325 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1240 3380 0 0 {name=l326 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 3410 2 0 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 3380 2 0 {name=l328 sig_type=std_logic lab=VSS}
T {switch} 1340 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3640 0 0 {name=MSJ L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3610 2 0 {name=l331 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3640 0 0 {name=l332 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 3670 2 0 {name=l333 sig_type=std_logic lab=KP}
C {lab_pin.sym} 20 3640 2 0 {name=l334 sig_type=std_logic lab=VDD}
T {switch} 80 3600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3640 0 0 {name=MPKB L=2 W=0.42 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3610 2 0 {name=l337 sig_type=std_logic lab=KP}
C {lab_pin.sym} 400 3640 0 0 {name=l338 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 440 3670 2 0 {name=l339 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 3640 2 0 {name=l340 sig_type=std_logic lab=VDD}
T {boost bias, 20 units: 100 nA} 500 3600 0 0 0.2 0.2 {}
