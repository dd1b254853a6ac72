v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
hcomp.sch  continuous-time comparator with hysteresis
------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
T {Hysteresis: OUT steers a small copy of the tail reference into the side that is winning, so the other side must overcome it.} 0 -120 0 0 0.25 0.25 {}
T {The width is a current ratio over the input gm, so load mismatch shifts both trip points but cannot remove the hysteresis.} 0 -100 0 0 0.25 0.25 {}
T {The cross pair stays under 1 of the diode, so mismatch never adds a latch that slows the output.} 0 -80 0 0 0.25 0.25 {}
C {iopin.sym} 0 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 150 100 0 0 {name=p2 lab=VSS}
C {iopin.sym} 300 100 0 0 {name=p3 lab=IB}
C {ipin.sym} 450 100 0 0 {name=p4 lab=INP}
C {ipin.sym} 600 100 0 0 {name=p5 lab=INN}
C {opin.sym} 750 100 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=MPB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 300 2 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 330 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {IB diode, 20 nA} 170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 300 0 0 {name=MPT L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 300 2 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 330 0 0 {name=l7 sig_type=std_logic lab=NT}
C {lab_pin.sym} 640 300 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {tail reference feed, 20 nA} 690 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 0 0 {name=MNT L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l9 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1120 300 2 0 {name=l10 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1160 330 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail diode, small gate area: settles within 1 us} 1210 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 300 0 0 {name=MT L=1 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 270 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1640 300 2 0 {name=l14 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1680 330 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {tail, 10.4x of MNT: 207 nA, for a faster answer at small overdrive} 1730 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 300 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 2160 300 2 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2200 330 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2200 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {input, area for offset} 2250 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 600 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 80 600 2 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 630 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {input, area for offset} 170 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 600 0 0 {name=MLA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 600 2 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 640 630 0 0 {name=l27 sig_type=std_logic lab=A}
C {lab_pin.sym} 640 600 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {diode load} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 600 0 0 {name=MLB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 600 2 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 1160 630 0 0 {name=l31 sig_type=std_logic lab=B}
C {lab_pin.sym} 1160 600 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {diode load} 1210 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 600 0 0 {name=MXA L=1 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 600 2 0 {name=l34 sig_type=std_logic lab=B}
C {lab_pin.sym} 1680 630 0 0 {name=l35 sig_type=std_logic lab=A}
C {lab_pin.sym} 1680 600 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {cross load, 0.8 of diode: gain, no latch of its own} 1730 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 600 0 0 {name=MXB L=1 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 600 2 0 {name=l38 sig_type=std_logic lab=A}
C {lab_pin.sym} 2200 630 0 0 {name=l39 sig_type=std_logic lab=B}
C {lab_pin.sym} 2200 600 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {cross load, as MXA} 2250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 900 0 0 {name=MOA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 870 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 900 2 0 {name=l42 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 930 0 0 {name=l43 sig_type=std_logic lab=C}
C {lab_pin.sym} 120 900 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {mirrors side A, 2x for speed} 170 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 900 0 0 {name=MOB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 870 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 900 2 0 {name=l46 sig_type=std_logic lab=B}
C {lab_pin.sym} 640 930 0 0 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 900 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {mirrors side B, 2x for speed} 690 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 900 0 0 {name=MNC L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 870 0 0 {name=l49 sig_type=std_logic lab=C}
C {lab_pin.sym} 1120 900 2 0 {name=l50 sig_type=std_logic lab=C}
C {lab_pin.sym} 1160 930 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 900 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {mirror diode} 1210 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 900 0 0 {name=MNX L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 870 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 1640 900 2 0 {name=l54 sig_type=std_logic lab=C}
C {lab_pin.sym} 1680 930 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 900 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {mirror output} 1730 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 900 0 0 {name=MHA L=3.33 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 870 0 0 {name=l57 sig_type=std_logic lab=HA}
C {lab_pin.sym} 2160 900 2 0 {name=l58 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2200 930 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 900 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {hysteresis sink, 0.25 of MNT: 5.0 nA, scaled with the tail} 2250 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MSA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l61 sig_type=std_logic lab=A}
C {lab_pin.sym} 80 1200 2 0 {name=l62 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 120 1230 0 0 {name=l63 sig_type=std_logic lab=HA}
C {lab_pin.sym} 120 1200 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {adds to side A while OUT is high} 170 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1200 0 0 {name=MHB L=3.33 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l65 sig_type=std_logic lab=HB}
C {lab_pin.sym} 600 1200 2 0 {name=l66 sig_type=std_logic lab=NT}
C {lab_pin.sym} 640 1230 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1200 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {hysteresis sink, as MHA} 690 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1200 0 0 {name=MSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1170 0 0 {name=l69 sig_type=std_logic lab=B}
C {lab_pin.sym} 1120 1200 2 0 {name=l70 sig_type=std_logic lab=X}
C {lab_pin.sym} 1160 1230 0 0 {name=l71 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1160 1200 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {adds to side B while OUT is low} 1210 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1200 0 0 {name=MIP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 1200 2 0 {name=l74 sig_type=std_logic lab=X}
C {lab_pin.sym} 1680 1230 0 0 {name=l75 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1680 1200 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {drives DOUT, lvt minimum L} 1730 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1200 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 0 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2160 1200 2 0 {name=l78 sig_type=std_logic lab=X}
C {lab_pin.sym} 2200 1230 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 1200 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {drives DOUT} 2250 1180 0 0 0.2 0.2 {}
