v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
por.sch  power-on reset: rail threshold, delay, Schmitt output
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 150 100 0 0 {name=p2 lab=VSS}
C {opin.sym} 300 100 0 0 {name=p3 lab=POR_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 300 0 0 {name=MPH L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 300 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 330 0 0 {name=l3 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 120 300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {high Vt sets the release, L sets the hold} 170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 300 0 0 {name=CDLY model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l5 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 620 330 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {20 fF hold capacitor} 690 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 300 0 0 {name=MSP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 300 2 0 {name=l8 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1160 330 0 0 {name=l9 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1160 300 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {Schmitt} 1210 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 300 0 0 {name=MSP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 270 0 0 {name=l11 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1640 300 2 0 {name=l12 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1680 330 0 0 {name=l13 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1680 300 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {Schmitt} 1730 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 300 0 0 {name=MSPF L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l15 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2160 300 2 0 {name=l16 sig_type=std_logic lab=SO}
C {lab_pin.sym} 2200 330 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 300 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {Schmitt feedback} 2250 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MSN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l19 sig_type=std_logic lab=SN}
C {lab_pin.sym} 80 600 2 0 {name=l20 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 120 630 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 600 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {Schmitt} 170 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=MSN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l23 sig_type=std_logic lab=SO}
C {lab_pin.sym} 600 600 2 0 {name=l24 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 640 630 0 0 {name=l25 sig_type=std_logic lab=SN}
C {lab_pin.sym} 640 600 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Schmitt} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 600 0 0 {name=MSNF L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 600 2 0 {name=l28 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1160 630 0 0 {name=l29 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1160 600 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {Schmitt feedback} 1210 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 600 0 0 {name=MPO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 600 2 0 {name=l32 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1680 630 0 0 {name=l33 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 1680 600 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {output driver, small drain} 1730 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 600 0 0 {name=MNO L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l35 sig_type=std_logic lab=POR_N}
C {lab_pin.sym} 2160 600 2 0 {name=l36 sig_type=std_logic lab=SO}
C {lab_pin.sym} 2200 630 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 600 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {output driver, holds POR_N low on a low rail} 2250 580 0 0 0.2 0.2 {}
