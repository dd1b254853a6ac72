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
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MPK L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=l38 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 860 290 2 0 {name=l39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 260 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {unit: VBP follower bias, 5 nA} 920 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MND L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 2 0 {name=l43 sig_type=std_logic lab=VND}
C {lab_pin.sym} 1240 260 0 0 {name=l44 sig_type=std_logic lab=VND}
C {lab_pin.sym} 1280 290 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 260 2 0 {name=l46 sig_type=std_logic lab=VSS}
T {sink reference} 1340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNK L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 2 0 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=VND}
C {lab_pin.sym} 20 550 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {VBN follower bias, 5 nA} 80 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MNS L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 2 0 {name=l55 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 400 520 0 0 {name=l56 sig_type=std_logic lab=VND}
C {lab_pin.sym} 440 550 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 520 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {pMOS replica sink, 5 nA} 500 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 520 0 0 {name=MNF1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 490 2 0 {name=l61 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 820 520 0 0 {name=l62 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 860 550 2 0 {name=l63 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 860 520 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {follower replica, as MNF} 920 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 520 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 490 2 0 {name=l67 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 1240 520 0 0 {name=l68 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 1280 550 2 0 {name=l69 sig_type=std_logic lab=RN1}
C {lab_pin.sym} 1280 520 2 0 {name=l70 sig_type=std_logic lab=VSS}
T {nMOS replica, 1 of 8 in series: switch at about 1 uA} 1340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l73 sig_type=std_logic lab=RN1}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 20 810 2 0 {name=l75 sig_type=std_logic lab=RN2}
C {lab_pin.sym} 20 780 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {replica, in series} 80 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 780 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 750 2 0 {name=l79 sig_type=std_logic lab=RN2}
C {lab_pin.sym} 400 780 0 0 {name=l80 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 440 810 2 0 {name=l81 sig_type=std_logic lab=RN3}
C {lab_pin.sym} 440 780 2 0 {name=l82 sig_type=std_logic lab=VSS}
T {replica, in series} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 780 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 750 2 0 {name=l85 sig_type=std_logic lab=RN3}
C {lab_pin.sym} 820 780 0 0 {name=l86 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 860 810 2 0 {name=l87 sig_type=std_logic lab=RN4}
C {lab_pin.sym} 860 780 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {replica, in series} 920 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 780 0 0 {name=MR5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 750 2 0 {name=l91 sig_type=std_logic lab=RN4}
C {lab_pin.sym} 1240 780 0 0 {name=l92 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 1280 810 2 0 {name=l93 sig_type=std_logic lab=RN5}
C {lab_pin.sym} 1280 780 2 0 {name=l94 sig_type=std_logic lab=VSS}
T {replica, in series} 1340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MR6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1010 2 0 {name=l97 sig_type=std_logic lab=RN5}
C {lab_pin.sym} -20 1040 0 0 {name=l98 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 20 1070 2 0 {name=l99 sig_type=std_logic lab=RN6}
C {lab_pin.sym} 20 1040 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {replica, in series} 80 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1040 0 0 {name=MR7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1010 2 0 {name=l103 sig_type=std_logic lab=RN6}
C {lab_pin.sym} 400 1040 0 0 {name=l104 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 440 1070 2 0 {name=l105 sig_type=std_logic lab=RN7}
C {lab_pin.sym} 440 1040 2 0 {name=l106 sig_type=std_logic lab=VSS}
T {replica, in series} 500 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1040 0 0 {name=MR8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1010 2 0 {name=l109 sig_type=std_logic lab=RN7}
C {lab_pin.sym} 820 1040 0 0 {name=l110 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 860 1070 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1040 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {replica, in series} 920 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1040 0 0 {name=MNF L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1010 2 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1040 0 0 {name=l116 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1280 1070 2 0 {name=l117 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 1040 2 0 {name=l118 sig_type=std_logic lab=VSS}
T {VBN follower: sources the flying caps fast, 5 nA at rest} 1340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MRP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 2 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l122 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 20 1330 2 0 {name=l123 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 20 1300 2 0 {name=l124 sig_type=std_logic lab=VDD}
T {pMOS replica: L 1 puts VSG near 0.3 V at 5 nA} 80 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1300 0 0 {name=MPF1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1270 2 0 {name=l127 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 400 1300 0 0 {name=l128 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 440 1330 2 0 {name=l129 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 440 1300 2 0 {name=l130 sig_type=std_logic lab=VRP}
T {follower replica, as MPF} 500 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1300 0 0 {name=MPF L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1270 2 0 {name=l133 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 1300 0 0 {name=l134 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 860 1330 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1300 2 0 {name=l136 sig_type=std_logic lab=VBP}
T {VBP follower: sinks the flying caps fast, 5 nA at rest} 920 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1300 0 0 {name=CRN model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l139 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 1330 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {VBN reservoir, 0.5 pF} 1300 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=CRP model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1590 0 0 {name=l144 sig_type=std_logic lab=VBP}
T {VBP reservoir, 0.5 pF, to VDD} 40 1520 0 0 0.2 0.2 {}
