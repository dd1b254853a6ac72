v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
envdet.sch  ASK envelope follower with a leaky peak reference
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} 0 100 0 0 {name=p1 lab=RF}
C {iopin.sym} 150 100 0 0 {name=p2 lab=VDD}
C {iopin.sym} 300 100 0 0 {name=p3 lab=VSS}
C {iopin.sym} 450 100 0 0 {name=p4 lab=IB}
C {ipin.sym} 600 100 0 0 {name=p5 lab=POR_N}
C {ipin.sym} 1050 100 0 0 {name=p8 lab=RDY}
C {opin.sym} 750 100 0 0 {name=p6 lab=ENV}
C {opin.sym} 900 100 0 0 {name=p7 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=MPB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 300 2 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 330 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {IB diode, 20 nA} 170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 300 0 0 {name=MPV L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 300 2 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 330 0 0 {name=l7 sig_type=std_logic lab=VB}
C {lab_pin.sym} 640 300 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {gate bias feed, 20 nA} 690 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 300 0 0 {name=MPN L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 300 2 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1160 330 0 0 {name=l11 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1160 300 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {sink reference feed, 20 nA} 1210 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 300 0 0 {name=MPR L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 270 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 300 2 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1680 330 0 0 {name=l15 sig_type=std_logic lab=GR}
C {lab_pin.sym} 1680 300 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {reference leak gate bias, 20 nA} 1730 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 300 0 0 {name=MPD L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 300 2 0 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2200 330 0 0 {name=l19 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 2200 300 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {release delay charge, about 17 nA; small gate, so DLY rising barely kicks IB} 2250 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MNB L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 80 600 2 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 630 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {sink diode, small gate area: settles within 1 us} 170 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=MS1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l25 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 600 600 2 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 640 630 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 600 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {follower sink, 160 nA} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 600 0 0 {name=MS2 L=1 W=3.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l29 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1120 600 2 0 {name=l30 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1160 630 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 600 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {offset follower sink, 150 nA: 4.7x the density of M1, for rise margin under mismatch} 1210 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 600 0 0 {name=MVB1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l33 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1640 600 2 0 {name=l34 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1680 630 0 0 {name=l35 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1680 600 0 0 {name=l36 sig_type=std_logic lab=SR}
T {follower replica, same density, own well} 1730 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 600 0 0 {name=MVB2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l37 sig_type=std_logic lab=SR}
C {lab_pin.sym} 2160 600 2 0 {name=l38 sig_type=std_logic lab=SR}
C {lab_pin.sym} 2200 630 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {sets ENV near 0.4 V at no carrier} 2250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 900 0 0 {name=MPVB L=2 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 870 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 900 2 0 {name=l42 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 930 0 0 {name=l43 sig_type=std_logic lab=FB}
C {lab_pin.sym} 120 900 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {boost feed, ten units: 200 nA} 170 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 900 0 0 {name=MSB1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 870 0 0 {name=l45 sig_type=std_logic lab=FB}
C {lab_pin.sym} 600 900 2 0 {name=l46 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 640 930 0 0 {name=l47 sig_type=std_logic lab=VB}
C {lab_pin.sym} 640 900 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {boost on while reset, regular Vt: an lvt switch leaks tens of nA into VB at 70 C} 690 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 900 0 0 {name=MSB2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 870 0 0 {name=l49 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1120 900 2 0 {name=l50 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 1160 930 0 0 {name=l51 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 1160 900 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {boost stack on while reset} 1210 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 900 0 0 {name=MSB3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 870 0 0 {name=l53 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 1640 900 2 0 {name=l54 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 1680 930 0 0 {name=l55 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1680 900 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {boost stack on while reset, low VB} 1730 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 900 0 0 {name=MVB1B L=0.5 W=0.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 870 0 0 {name=l57 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 2160 900 2 0 {name=l58 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 2200 930 0 0 {name=l59 sig_type=std_logic lab=SRB}
C {lab_pin.sym} 2200 900 0 0 {name=l60 sig_type=std_logic lab=SRB}
T {boost replica, ten units: same level} 2250 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1200 0 0 {name=MVB2B L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l61 sig_type=std_logic lab=SRB}
C {lab_pin.sym} 80 1200 2 0 {name=l62 sig_type=std_logic lab=SRB}
C {lab_pin.sym} 120 1230 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1200 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {boost replica, ten units: same level} 170 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1200 0 0 {name=RG1 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1170 0 0 {name=l65 sig_type=std_logic lab=VB}
C {lab_pin.sym} 620 1230 0 0 {name=l66 sig_type=std_logic lab=GM}
C {lab_pin.sym} 600 1200 2 0 {name=l67 sig_type=std_logic lab=VSS}
T {100 kOhm, far above 1/wC at RF} 690 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1200 0 0 {name=CGM model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l68 sig_type=std_logic lab=GM}
C {lab_pin.sym} 1140 1230 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {18 fF, keeps RF off the bias stack} 1210 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1660 1200 0 0 {name=RG2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 1170 0 0 {name=l70 sig_type=std_logic lab=GM}
C {lab_pin.sym} 1660 1230 0 0 {name=l71 sig_type=std_logic lab=G}
C {lab_pin.sym} 1640 1200 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {100 kOhm} 1730 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1200 0 0 {name=CC model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2180 1170 0 0 {name=l73 sig_type=std_logic lab=RF}
C {lab_pin.sym} 2180 1230 0 0 {name=l74 sig_type=std_logic lab=G}
T {80 fF coupling, RF load about 15 fF} 2250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1500 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=l75 sig_type=std_logic lab=DF}
C {lab_pin.sym} 80 1500 2 0 {name=l76 sig_type=std_logic lab=G}
C {lab_pin.sym} 120 1530 0 0 {name=l77 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 120 1500 0 0 {name=l78 sig_type=std_logic lab=ENV}
T {envelope follower, own well: no body effect} 170 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 1500 0 0 {name=M2 L=0.5 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1470 0 0 {name=l79 sig_type=std_logic lab=DF}
C {lab_pin.sym} 600 1500 2 0 {name=l80 sig_type=std_logic lab=G2}
C {lab_pin.sym} 640 1530 0 0 {name=l81 sig_type=std_logic lab=E2}
C {lab_pin.sym} 640 1500 0 0 {name=l82 sig_type=std_logic lab=E2}
T {offset follower, 4.7x density at the same L as M1: about 62 mV at 27 C} 690 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 1500 0 0 {name=RG3 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1470 0 0 {name=l83 sig_type=std_logic lab=GM}
C {lab_pin.sym} 1140 1530 0 0 {name=l84 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1120 1500 2 0 {name=l85 sig_type=std_logic lab=VSS}
T {100 kOhm} 1210 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1500 0 0 {name=CC2 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 1470 0 0 {name=l86 sig_type=std_logic lab=RF}
C {lab_pin.sym} 1660 1530 0 0 {name=l87 sig_type=std_logic lab=G2}
T {37 fF coupling} 1730 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1500 0 0 {name=CG2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2180 1470 0 0 {name=l88 sig_type=std_logic lab=G2}
C {lab_pin.sym} 2180 1530 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {4.5 fF: less coupling than at G, so the offset grows by about 13% of the envelope} 2250 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1800 0 0 {name=CENV model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1770 0 0 {name=l90 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 100 1830 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {150 fF, fall slew 1.1 V/us} 170 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1800 0 0 {name=CE2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l92 sig_type=std_logic lab=E2}
C {lab_pin.sym} 620 1830 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {ripple filter} 690 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1800 0 0 {name=MBD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 1770 0 0 {name=l94 sig_type=std_logic lab=GR}
C {lab_pin.sym} 1120 1800 2 0 {name=l95 sig_type=std_logic lab=GR}
C {lab_pin.sym} 1160 1830 0 0 {name=l96 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1160 1800 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {reference leak bias diode} 1210 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 1800 0 0 {name=MR L=2 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 0 {name=l98 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1640 1800 2 0 {name=l99 sig_type=std_logic lab=GR}
C {lab_pin.sym} 1680 1830 0 0 {name=l100 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1680 1800 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {1/11 of MBD: leaks 4.8 mV/us at ff 70 C, 60 mV over a 12.5 us delimiter against a 148 mV step less offset; 2.3 mV/us at tt} 1730 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1800 0 0 {name=CREF model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2180 1770 0 0 {name=l102 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2180 1830 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {1 pF: holds the level of the carrier through a 12.5 us delimiter} 2250 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2100 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2070 0 0 {name=l104 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 80 2100 2 0 {name=l105 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 120 2130 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 2100 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {reset inverter} 170 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2100 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2070 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2100 2 0 {name=l109 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 640 2130 0 0 {name=l110 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 640 2100 0 0 {name=l111 sig_type=std_logic lab=VDD}
T {reset inverter} 690 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2100 0 0 {name=MDR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2070 0 0 {name=l112 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1120 2100 2 0 {name=l113 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 1160 2130 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 2100 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {delay reset} 1210 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 2100 0 0 {name=CD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 2070 0 0 {name=l116 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1660 2130 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {8 fF, with the inverter gates: release about 0.7 us after POR_N} 1730 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 2100 0 0 {name=MBN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 2070 0 0 {name=l118 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 2160 2100 2 0 {name=l119 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 2200 2130 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 2100 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {long L limits crowbar} 2250 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2400 0 0 {name=MBP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2370 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 2400 2 0 {name=l123 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 120 2430 0 0 {name=l124 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 120 2400 0 0 {name=l125 sig_type=std_logic lab=VDD}
T {long L limits crowbar} 170 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2400 0 0 {name=MCN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=l126 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 600 2400 2 0 {name=l127 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 640 2430 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2400 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {complement} 690 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2400 0 0 {name=MCP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 2370 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 2400 2 0 {name=l131 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 1160 2430 0 0 {name=l132 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 1160 2400 0 0 {name=l133 sig_type=std_logic lab=VDD}
T {complement} 1210 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 2400 0 0 {name=MTN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 0 {name=l134 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1640 2400 2 0 {name=l135 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 1680 2430 0 0 {name=l136 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1680 2400 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {bypass switch, strong at a 1.2 V rail} 1730 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 2400 0 0 {name=MTP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 2370 0 0 {name=l138 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2160 2400 2 0 {name=l139 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 2200 2430 0 0 {name=l140 sig_type=std_logic lab=E2}
C {lab_pin.sym} 2200 2400 0 0 {name=l141 sig_type=std_logic lab=REF}
T {bypass switch, own n-well on REF: a well on VDD pulled the follower bias down at release} 2250 2380 0 0 0.2 0.2 {}
C {capa.sym} 100 2700 0 0 {name=CW_RF m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 2670 0 0 {name=l142 sig_type=std_logic lab=RF}
C {lab_pin.sym} 100 2730 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {wire-load estimate} 170 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2700 0 0 {name=MRN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2670 0 0 {name=l144 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 600 2700 2 0 {name=l145 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 640 2730 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2700 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {ready inverter} 690 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2700 0 0 {name=MRP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 2670 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 2700 2 0 {name=l149 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 1160 2730 0 0 {name=l150 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1160 2700 0 0 {name=l151 sig_type=std_logic lab=VDD}
T {ready inverter} 1210 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2700 0 0 {name=MDY L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2670 0 0 {name=l152 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1640 2700 2 0 {name=l153 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1680 2730 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 2700 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {delay reset until bias ready, beside MDR: bypass holds while POR_N or RDY is low} 1730 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 620 3000 0 0 {name=MC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 640 2970 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 3000 2 0 {name=l163 sig_type=std_logic lab=VC}
C {lab_pin.sym} 640 3030 0 0 {name=l164 sig_type=std_logic lab=DF}
C {lab_pin.sym} 640 3000 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {follower drain cascode, 3.3 V native: DF sits near VC, about 0.25 V above it at ff 70 C} 690 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 3000 0 0 {name=MPC L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 2970 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 3000 2 0 {name=l167 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1160 3030 0 0 {name=l168 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1160 3000 0 0 {name=l169 sig_type=std_logic lab=VDD}
T {clamp feed, 20 nA: pulls VC to the rail until the clamp conducts} 1210 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 3000 0 0 {name=MK2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1680 2970 0 0 {name=l170 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1640 3000 2 0 {name=l171 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1680 3030 0 0 {name=l172 sig_type=std_logic lab=VK}
C {lab_pin.sym} 1680 3000 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {clamp, two thick-oxide diodes: VC at most 1.56 V ss 0 C, 1.07 V ff 70 C} 1730 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 3000 0 0 {name=MK1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2200 2970 0 0 {name=l174 sig_type=std_logic lab=VK}
C {lab_pin.sym} 2160 3000 2 0 {name=l175 sig_type=std_logic lab=VK}
C {lab_pin.sym} 2200 3030 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 3000 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {clamp} 2250 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3000 0 0 {name=CDF model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 2970 0 0 {name=l178 sig_type=std_logic lab=DF}
C {lab_pin.sym} 100 3030 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {100 fF: the followers draw only near carrier peaks} 170 2980 0 0 0.2 0.2 {}
