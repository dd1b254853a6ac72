v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rect_cell.sch  complementary-switch rectifier stage, SC bias
------------------------------------------------------------} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=RF}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=VIN}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=VSS}
C {ipin.sym} -500 -150 0 0 {name=p6 lab=PH1}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=PH2}
C {ipin.sym} -500 -90 0 0 {name=p8 lab=PH1B}
C {ipin.sym} -500 -60 0 0 {name=p9 lab=PH2B}
C {ipin.sym} -500 -30 0 0 {name=p10 lab=VBN}
C {ipin.sym} -500 0 0 0 {name=p11 lab=VBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=RF}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=X}
T {pump, 400 fF: X swing vs parasitics} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=MN L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 2 0 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=NG}
C {lab_pin.sym} 440 30 2 0 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=VIN}
T {nMOS switch, own p-well at VIN in DNW: no body effect; W for -5 dBm current} 500 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MP L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 2 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 30 2 0 {name=l13 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 860 0 2 0 {name=l14 sig_type=std_logic lab=VOUT}
T {pMOS switch, n-well at VOUT; L 0.35 is the lvt minimum} 920 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=CBN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1260 30 0 0 {name=l18 sig_type=std_logic lab=VIN}
T {nMOS battery, 400 fF: 13x the MN gate, holds NG against X} 1300 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CBP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l21 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 290 0 0 {name=l22 sig_type=std_logic lab=PG}
T {pMOS battery, 812 fF: 10x the MP gate, holds PG against X} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 260 0 0 {name=CS model=cap_mim_m3_1 W=15.0 L=15.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l25 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 290 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {storage, 0.5 pF: ripple at 50 uA} 460 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 260 0 0 {name=CKN model=cap_mim_m3_1 W=16.2 L=16.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 230 0 0 {name=l29 sig_type=std_logic lab=NG}
C {lab_pin.sym} 840 290 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {start-up kick, 533 fF: biases MN before the clock runs; sets start-up at ss, 0 C} 880 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 260 0 0 {name=CKP model=cap_mim_m3_1 W=17.0 L=17.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l33 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1260 290 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {start-up kick, 587 fF: biases MP before the clock runs} 1300 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 520 0 0 {name=DDN model=model__parasitic__diode_ps2dn area=150 perim=50 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 550 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {DNW to substrate} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 520 0 0 {name=CFN model=cap_mim_m3_1 W=17.17 L=17.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l41 sig_type=std_logic lab=TN}
C {lab_pin.sym} 420 550 0 0 {name=l42 sig_type=std_logic lab=BN}
T {nMOS flying cap, 600 fF: 1.5x battery, 90% in 2.5 periods} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 520 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 490 2 0 {name=l45 sig_type=std_logic lab=TN}
C {lab_pin.sym} 820 520 0 0 {name=l46 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 860 550 2 0 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 520 2 0 {name=l48 sig_type=std_logic lab=VBN}
T {PH1 top to VBN; lvt, own p-well on VBN: no body effect at ss, 0 C} 920 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 2 0 {name=l51 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1240 520 0 0 {name=l52 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1280 550 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 520 2 0 {name=l54 sig_type=std_logic lab=VSS}
T {PH1 bottom to VSS; minimum} 1340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MB3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l57 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 780 0 0 {name=l58 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 810 2 0 {name=l59 sig_type=std_logic lab=TN}
C {lab_pin.sym} 20 780 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {PH2 top to NG; lvt: NG sits mid-rail} 80 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=MB3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 750 2 0 {name=l63 sig_type=std_logic lab=NG}
C {lab_pin.sym} 400 780 0 0 {name=l64 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 440 810 2 0 {name=l65 sig_type=std_logic lab=TN}
C {lab_pin.sym} 440 780 2 0 {name=l66 sig_type=std_logic lab=NG}
T {well on NG, which may sit above VDD; standard Vt stays off at PH2B = VDD} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 780 0 0 {name=MB4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 750 2 0 {name=l69 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 780 0 0 {name=l70 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 860 810 2 0 {name=l71 sig_type=std_logic lab=BN}
C {lab_pin.sym} 860 780 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {PH2 bottom to VIN; lvt: VIN sits mid-rail} 920 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 780 0 0 {name=MB4P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 750 2 0 {name=l75 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1240 780 0 0 {name=l76 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1280 810 2 0 {name=l77 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1280 780 2 0 {name=l78 sig_type=std_logic lab=VDD}
T {lvt, L 0.35 the lvt minimum: mid-rail node} 1340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=CFP model=cap_mim_m3_1 W=24.34 L=24.34 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l81 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 1070 0 0 {name=l82 sig_type=std_logic lab=BP}
T {pMOS flying cap, 1200 fF: 1.5x battery} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1040 0 0 {name=MB5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1010 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1040 0 0 {name=l86 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 440 1070 2 0 {name=l87 sig_type=std_logic lab=TP}
C {lab_pin.sym} 440 1040 2 0 {name=l88 sig_type=std_logic lab=VDD}
T {PH1 top to VDD; minimum} 500 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1040 0 0 {name=MB6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1010 2 0 {name=l91 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 1040 0 0 {name=l92 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 860 1070 2 0 {name=l93 sig_type=std_logic lab=BP}
C {lab_pin.sym} 860 1040 2 0 {name=l94 sig_type=std_logic lab=VBP}
T {PH1 bottom to VBP; lvt, own n-well on VBP: no body effect} 920 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1040 0 0 {name=MB7N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1010 2 0 {name=l97 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1240 1040 0 0 {name=l98 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1280 1070 2 0 {name=l99 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1280 1040 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {PH2 top to VOUT; lvt: VOUT sits mid-rail} 1340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MB7P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 2 0 {name=l103 sig_type=std_logic lab=TP}
C {lab_pin.sym} -20 1300 0 0 {name=l104 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 1330 2 0 {name=l105 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 1300 2 0 {name=l106 sig_type=std_logic lab=VDD}
T {lvt, L 0.35 the lvt minimum: mid-rail node} 80 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MB8N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1270 2 0 {name=l109 sig_type=std_logic lab=BP}
C {lab_pin.sym} 400 1300 0 0 {name=l110 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 440 1330 2 0 {name=l111 sig_type=std_logic lab=PG}
C {lab_pin.sym} 440 1300 2 0 {name=l112 sig_type=std_logic lab=PG}
T {p-well on PG in DNW: PG sits below VSS in stage 1} 500 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1300 0 0 {name=MB8P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1270 2 0 {name=l115 sig_type=std_logic lab=BP}
C {lab_pin.sym} 820 1300 0 0 {name=l116 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 860 1330 2 0 {name=l117 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 1300 2 0 {name=l118 sig_type=std_logic lab=VDD}
T {lvt, L 0.35 the lvt minimum: mid-rail node} 920 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MCN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 2 0 {name=l119 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 1820 0 0 {name=l120 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 1850 2 0 {name=l121 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 1820 2 0 {name=l122 sig_type=std_logic lab=VIN}
T {battery clamp, standard Vt in the p-well on VIN: 5 nA at the best nMOS level} 80 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1820 0 0 {name=MCP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1790 2 0 {name=l123 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 400 1820 0 0 {name=l124 sig_type=std_logic lab=PG}
C {lab_pin.sym} 440 1850 2 0 {name=l125 sig_type=std_logic lab=PG}
C {lab_pin.sym} 440 1820 2 0 {name=l126 sig_type=std_logic lab=VOUT}
T {battery clamp in the n-well on VOUT: the pMOS replica device} 500 1780 0 0 0.2 0.2 {}
