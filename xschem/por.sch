v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
por.sch  power-on reset: two rail detectors, latch, hold delay
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {Release detector. The pMOS-nMOS diode stack grows at half the slope of the high-Vt pMOS branch, so the two thresholds cancel and the size ratio adds a PTAT term.} 0 -160 0 0 0.25 0.25 {}
T {Re-assert detector. The same comparison with low-Vt devices stays on and trips near 0.6 V.} 0 -130 0 0 0.25 0.25 {}
T {POR_N switches the release detector off once released, because it draws 0.55 uA at 1.2 V and about 40 uA at 1.8 V (tt).} 0 -100 0 0 0.25 0.25 {}
C {iopin.sym} 0 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 150 100 0 0 {name=p2 lab=VSS}
C {opin.sym} 300 100 0 0 {name=p3 lab=POR_N}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MPG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 300 2 0 {name=l2 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 120 330 0 0 {name=l3 sig_type=std_logic lab=VH}
C {lab_pin.sym} 120 300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {detector switch, off once released} 170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 300 0 0 {name=MPA L=0.5 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l5 sig_type=std_logic lab=VH}
C {lab_pin.sym} 600 300 2 0 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 330 0 0 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 300 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {stack pMOS, short L so X tracks a 10 us ramp} 690 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 300 0 0 {name=MNA L=1 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 1120 300 2 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 1160 330 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {stack nMOS, W/L of the old array at four times its area} 1210 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 300 0 0 {name=MNM L=1 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 270 0 0 {name=l13 sig_type=std_logic lab=HO}
C {lab_pin.sym} 1640 300 2 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 1680 330 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {stack copy 1:1, own instance, its offset counts twice} 1730 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2180 300 0 0 {name=MPB L=3.9 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l17 sig_type=std_logic lab=VH}
C {lab_pin.sym} 2160 300 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 330 0 0 {name=l19 sig_type=std_logic lab=HO}
C {lab_pin.sym} 2200 300 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {full-slope branch, L centres both ramps in the window} 2250 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 600 0 0 {name=MPC L=0.5 W=0.75 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l21 sig_type=std_logic lab=VH}
C {lab_pin.sym} 80 600 2 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 120 630 0 0 {name=l23 sig_type=std_logic lab=HO}
C {lab_pin.sym} 120 600 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {holds HO high above 1.5 V} 170 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=MNG L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l25 sig_type=std_logic lab=HO}
C {lab_pin.sym} 600 600 2 0 {name=l26 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 640 630 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 600 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {HO low while switched off} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 600 0 0 {name=MLP L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 600 2 0 {name=l30 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1160 630 0 0 {name=l31 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1160 600 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {low-Vt stack, one 20 um device so no inner node floats} 1210 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 600 0 0 {name=MLN L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l37 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2160 600 2 0 {name=l38 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2200 630 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {low-Vt stack} 2250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 900 0 0 {name=MLM L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 870 0 0 {name=l45 sig_type=std_logic lab=LO}
C {lab_pin.sym} 600 900 2 0 {name=l46 sig_type=std_logic lab=X2}
C {lab_pin.sym} 640 930 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 900 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {stack copy 1:1} 690 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 900 0 0 {name=MLB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 870 0 0 {name=l53 sig_type=std_logic lab=LS}
C {lab_pin.sym} 1640 900 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 930 0 0 {name=l55 sig_type=std_logic lab=LO}
C {lab_pin.sym} 1680 900 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {full-slope branch, L trims the re-assert level} 1730 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2180 900 0 0 {name=MLH L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2200 870 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 900 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 930 0 0 {name=l59 sig_type=std_logic lab=LS}
C {lab_pin.sym} 2200 900 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {flattens re-assert over corners} 2250 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1200 0 0 {name=MOP1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1200 2 0 {name=l62 sig_type=std_logic lab=LO}
C {lab_pin.sym} 120 1230 0 0 {name=l63 sig_type=std_logic lab=QB}
C {lab_pin.sym} 120 1200 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {low Vt, resets fast at 0.6 V} 170 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1200 0 0 {name=MOP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1200 2 0 {name=l66 sig_type=std_logic lab=HO}
C {lab_pin.sym} 640 1230 0 0 {name=l67 sig_type=std_logic lab=LP}
C {lab_pin.sym} 640 1200 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {latch, minimum size} 690 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1200 0 0 {name=MOP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1170 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1200 2 0 {name=l70 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1160 1230 0 0 {name=l71 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1160 1200 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {latch, minimum size} 1210 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1200 0 0 {name=MOP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 0 {name=l73 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1640 1200 2 0 {name=l74 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1680 1230 0 0 {name=l75 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1680 1200 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {latch, minimum size} 1730 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 1200 0 0 {name=MON1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 0 {name=l77 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2160 1200 2 0 {name=l78 sig_type=std_logic lab=LO}
C {lab_pin.sym} 2200 1230 0 0 {name=l79 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2200 1200 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {latch, low Vt holds QB against pMOS leakage at fs} 2250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1500 0 0 {name=MON2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=l81 sig_type=std_logic lab=LN}
C {lab_pin.sym} 80 1500 2 0 {name=l82 sig_type=std_logic lab=HO}
C {lab_pin.sym} 120 1530 0 0 {name=l83 sig_type=std_logic lab=LS2}
C {lab_pin.sym} 120 1500 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {low Vt, sets on a small HO} 170 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1500 0 0 {name=MON4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1470 0 0 {name=l85 sig_type=std_logic lab=LS2}
C {lab_pin.sym} 600 1500 2 0 {name=l86 sig_type=std_logic lab=SO}
C {lab_pin.sym} 640 1530 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1500 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {sets only with D empty} 690 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1500 0 0 {name=MON3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 1470 0 0 {name=l89 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1120 1500 2 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1160 1530 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1500 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {latch hold, low Vt as MON1} 1210 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1500 0 0 {name=MQP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1470 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 1500 2 0 {name=l94 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1680 1530 0 0 {name=l95 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1680 1500 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {drives the hold resistor} 1730 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 1500 0 0 {name=MQN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 1470 0 0 {name=l97 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2160 1500 2 0 {name=l98 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2200 1530 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 1500 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {low Vt, clears Q at 0.5 V} 2250 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1800 0 0 {name=MCQB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1770 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1800 2 0 {name=l102 sig_type=std_logic lab=QB}
C {lab_pin.sym} 120 1830 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1800 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {33 fF to VDD, QB starts high} 170 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1800 0 0 {name=MCQ L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1770 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1800 2 0 {name=l106 sig_type=std_logic lab=Q}
C {lab_pin.sym} 640 1830 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1800 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {33 fF to VSS, Q starts low} 690 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 1800 0 0 {name=RD W=0.35 L=760 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1770 0 0 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1140 1830 0 0 {name=l110 sig_type=std_logic lab=D}
C {lab_pin.sym} 1120 1800 2 0 {name=l111 sig_type=std_logic lab=VSS}
T {0.69 MOhm, folded in layout} 1210 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1800 0 0 {name=MCD L=10 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 1800 2 0 {name=l113 sig_type=std_logic lab=D}
C {lab_pin.sym} 1680 1830 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1800 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {1.5 pF accumulation cap, follows the oxide rather than the MIM corner} 1730 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 1800 0 0 {name=MDR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 1770 0 0 {name=l116 sig_type=std_logic lab=D}
C {lab_pin.sym} 2160 1800 2 0 {name=l117 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2200 1830 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 1800 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {empties D while reset} 2250 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2100 0 0 {name=MSP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2070 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 2100 2 0 {name=l121 sig_type=std_logic lab=D}
C {lab_pin.sym} 120 2130 0 0 {name=l122 sig_type=std_logic lab=SP}
C {lab_pin.sym} 120 2100 0 0 {name=l123 sig_type=std_logic lab=VDD}
T {Schmitt, weak pull-up} 170 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2100 0 0 {name=MSP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2070 0 0 {name=l124 sig_type=std_logic lab=SP}
C {lab_pin.sym} 600 2100 2 0 {name=l125 sig_type=std_logic lab=D}
C {lab_pin.sym} 640 2130 0 0 {name=l126 sig_type=std_logic lab=SO}
C {lab_pin.sym} 640 2100 0 0 {name=l127 sig_type=std_logic lab=VDD}
T {Schmitt, weak pull-up} 690 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2100 0 0 {name=MSPF L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2070 0 0 {name=l128 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1120 2100 2 0 {name=l129 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1160 2130 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 2100 0 0 {name=l131 sig_type=std_logic lab=VDD}
T {Schmitt feedback, weak} 1210 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2100 0 0 {name=MSN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2070 0 0 {name=l132 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1640 2100 2 0 {name=l133 sig_type=std_logic lab=D}
C {lab_pin.sym} 1680 2130 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 2100 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {Schmitt, wide for a trip near VDD/2} 1730 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 2100 0 0 {name=MSN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 2070 0 0 {name=l136 sig_type=std_logic lab=SO}
C {lab_pin.sym} 2160 2100 2 0 {name=l137 sig_type=std_logic lab=D}
C {lab_pin.sym} 2200 2130 0 0 {name=l138 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2200 2100 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {Schmitt, as MSN1} 2250 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2400 0 0 {name=MSNF L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2370 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 2400 2 0 {name=l141 sig_type=std_logic lab=SO}
C {lab_pin.sym} 120 2430 0 0 {name=l142 sig_type=std_logic lab=SN}
C {lab_pin.sym} 120 2400 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {Schmitt feedback, weak} 170 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2400 0 0 {name=MPO1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2400 2 0 {name=l145 sig_type=std_logic lab=SO}
C {lab_pin.sym} 640 2430 0 0 {name=l146 sig_type=std_logic lab=PO}
C {lab_pin.sym} 640 2400 0 0 {name=l147 sig_type=std_logic lab=VDD}
T {output NOR, weak pull-up} 690 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2400 0 0 {name=MPO2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2370 0 0 {name=l148 sig_type=std_logic lab=PO}
C {lab_pin.sym} 1120 2400 2 0 {name=l149 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1160 2430 0 0 {name=l150 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 1160 2400 0 0 {name=l151 sig_type=std_logic lab=VDD}
T {output NOR, weak pull-up} 1210 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 2400 0 0 {name=MNO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 0 {name=l152 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 1640 2400 2 0 {name=l153 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1680 2430 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 2400 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {output NOR, 1 um for 30 fF loads} 1730 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 2400 0 0 {name=MNO2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 2370 0 0 {name=l156 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 2160 2400 2 0 {name=l157 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2200 2430 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 2400 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {low Vt, holds POR_N low on a low rail} 2250 2380 0 0 0.2 0.2 {}
C {capa.sym} 100 2700 0 0 {name=CW_POR_N m=1 value=20f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 100 2670 0 0 {name=l160 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 100 2730 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {wire-load estimate} 170 2680 0 0 0.2 0.2 {}
