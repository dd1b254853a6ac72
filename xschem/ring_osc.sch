v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ring_osc.sch  starved ring, divide-by-4, two phases
------------------------------------------------------------} 0 -330 0 0 0.4 0.4 {}
T {Starvers are narrow so that their drain charge does not dump into the ring node.} 0 -200 0 0 0.25 0.25 {}
T {Clock buffer stages are starved: ring edges are slow, and a plain inverter would conduct through.} 0 -180 0 0 0.25 0.25 {}
T {Ripple divider of two TSPC toggle flops: A toggles on CLK, B on the rise of A. All four states are legal, so no reset is needed.} 0 -160 0 0 0.25 0.25 {}
T {TSPC flops race on slow clock edges: the long P2 keeps X still while the clock rises, the long P3 precharges Y slowly while it falls.} 0 -80 0 0 0.25 0.25 {}
T {PH1 and PH2 are decoded only while A is low, when B has settled. Each is high for one CLK period, with one period between them.} 0 -60 0 0 0.25 0.25 {}
T {MC0 and MC1 tilt a0 up and a1 down while the rail rises unbiased, so the ring starts at full swing} 0 -140 0 0 0.25 0.25 {}
T {as soon as IB flows, instead of growing out of its balanced mid-rail state.} 0 -120 0 0 0.25 0.25 {}
T {MNB3 is long so that b3 sits high and CLK rests at VSS while the starved stages still float.} 0 -100 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 0 {name=p3 lab=IB}
C {opin.sym} -200 90 0 0 {name=p4 lab=PH1}
C {opin.sym} -200 120 0 0 {name=p5 lab=PH2}
C {opin.sym} -200 150 0 0 {name=p6 lab=PH1B}
C {opin.sym} -200 180 0 0 {name=p7 lab=PH2B}
C {opin.sym} -200 210 0 0 {name=p8 lab=CLK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 40 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 40 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 10 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 40 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {consumer diode; lvt: headroom} 130 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 40 0 0 {name=MB2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 40 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 10 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 40 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {copy of IB} 390 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MB3 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 10 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 40 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 70 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {nMOS mirror diode, small gate load} 650 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 40 0 0 {name=MS0 L=0.58 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 sig_type=std_logic lab=p0}
C {lab_pin.sym} 860 40 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 900 10 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 40 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {starve: narrow, little charge sharing; L sets 2 MHz} 910 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 40 0 0 {name=MI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 70 0 1 {name=l17 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1120 40 0 0 {name=l18 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1160 10 0 1 {name=l19 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1160 40 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {min: least node charge} 1170 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 40 0 0 {name=NI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l21 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1380 40 0 0 {name=l22 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1420 70 0 1 {name=l23 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1420 40 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 40 0 0 {name=NS0 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 10 0 1 {name=l25 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1640 40 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1680 70 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {starve: narrow, little charge sharing; L sets 2 MHz} 1690 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 40 0 0 {name=MS1 L=0.58 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 70 0 1 {name=l29 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1900 40 0 0 {name=l30 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1940 10 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 40 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l33 sig_type=std_logic lab=a1}
C {lab_pin.sym} 80 240 0 0 {name=l34 sig_type=std_logic lab=a0}
C {lab_pin.sym} 120 210 0 1 {name=l35 sig_type=std_logic lab=p1}
C {lab_pin.sym} 120 240 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 240 0 0 {name=NI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 210 0 1 {name=l37 sig_type=std_logic lab=a1}
C {lab_pin.sym} 340 240 0 0 {name=l38 sig_type=std_logic lab=a0}
C {lab_pin.sym} 380 270 0 1 {name=l39 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 240 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=NS1 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 240 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 270 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 240 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 240 0 0 {name=MS2 L=0.58 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l45 sig_type=std_logic lab=p2}
C {lab_pin.sym} 860 240 0 0 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 900 210 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 240 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 240 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 270 0 1 {name=l49 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1120 240 0 0 {name=l50 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1160 210 0 1 {name=l51 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1160 240 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=NI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l53 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1380 240 0 0 {name=l54 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1420 270 0 1 {name=l55 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 240 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 240 0 0 {name=NS2 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 210 0 1 {name=l57 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1640 240 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1680 270 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 240 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 240 0 0 {name=MS3 L=0.58 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 270 0 1 {name=l61 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1900 240 0 0 {name=l62 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1940 210 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 240 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l65 sig_type=std_logic lab=a3}
C {lab_pin.sym} 80 440 0 0 {name=l66 sig_type=std_logic lab=a2}
C {lab_pin.sym} 120 410 0 1 {name=l67 sig_type=std_logic lab=p3}
C {lab_pin.sym} 120 440 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=NI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l69 sig_type=std_logic lab=a3}
C {lab_pin.sym} 340 440 0 0 {name=l70 sig_type=std_logic lab=a2}
C {lab_pin.sym} 380 470 0 1 {name=l71 sig_type=std_logic lab=n3}
C {lab_pin.sym} 380 440 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=NS3 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l73 sig_type=std_logic lab=n3}
C {lab_pin.sym} 600 440 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 470 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 440 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 440 0 0 {name=MS4 L=0.58 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l77 sig_type=std_logic lab=p4}
C {lab_pin.sym} 860 440 0 0 {name=l78 sig_type=std_logic lab=IB}
C {lab_pin.sym} 900 410 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 440 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 440 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 470 0 1 {name=l81 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1120 440 0 0 {name=l82 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1160 410 0 1 {name=l83 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1160 440 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=NI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 410 0 1 {name=l85 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1380 440 0 0 {name=l86 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1420 470 0 1 {name=l87 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1420 440 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 440 0 0 {name=NS4 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 410 0 1 {name=l89 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1640 440 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1680 470 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 440 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 440 0 0 {name=MC0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 470 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 440 0 0 {name=l94 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1940 410 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 440 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {min MOS cap: a0 follows the rail} 1950 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MC1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 640 0 0 {name=l98 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 670 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 640 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {min MOS cap: a1 stays low} 130 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 640 0 0 {name=MSB1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 670 0 1 {name=l101 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 340 640 0 0 {name=l102 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 610 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 640 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {starve: bounds crowbar} 390 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 640 0 0 {name=MIB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 670 0 1 {name=l105 sig_type=std_logic lab=b1}
C {lab_pin.sym} 600 640 0 0 {name=l106 sig_type=std_logic lab=a4}
C {lab_pin.sym} 640 610 0 1 {name=l107 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 640 640 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 640 0 0 {name=NIB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 610 0 1 {name=l109 sig_type=std_logic lab=b1}
C {lab_pin.sym} 860 640 0 0 {name=l110 sig_type=std_logic lab=a4}
C {lab_pin.sym} 900 670 0 1 {name=l111 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 900 640 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 640 0 0 {name=NSB1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 610 0 1 {name=l113 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1120 640 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1160 670 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 640 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {starve: bounds crowbar} 1170 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 640 0 0 {name=MSB2 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l117 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1380 640 0 0 {name=l118 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1420 610 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 640 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {starve: sharper edge} 1430 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 640 0 0 {name=MIB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 670 0 1 {name=l121 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1640 640 0 0 {name=l122 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1680 610 0 1 {name=l123 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1680 640 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 640 0 0 {name=NIB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 610 0 1 {name=l125 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1900 640 0 0 {name=l126 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1940 670 0 1 {name=l127 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1940 640 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=NSB2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l129 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 80 840 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 870 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 840 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {starve: sharper edge} 130 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 840 0 0 {name=MPB3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=l133 sig_type=std_logic lab=b3}
C {lab_pin.sym} 340 840 0 0 {name=l134 sig_type=std_logic lab=b2}
C {lab_pin.sym} 380 810 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 840 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {min inverter} 390 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 840 0 0 {name=MNB3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 810 0 1 {name=l137 sig_type=std_logic lab=b3}
C {lab_pin.sym} 600 840 0 0 {name=l138 sig_type=std_logic lab=b2}
C {lab_pin.sym} 640 870 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 840 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {long: CLK rests low while unbiased} 650 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 840 0 0 {name=MPB4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l141 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 860 840 0 0 {name=l142 sig_type=std_logic lab=b3}
C {lab_pin.sym} 900 810 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 840 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {drives CLK and the bench} 910 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 840 0 0 {name=MNB4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 810 0 1 {name=l145 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1120 840 0 0 {name=l146 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1160 870 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 840 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 2640 0 0 {name=CW_PH1 m=1 value=10f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1400 2610 0 1 {name=l437 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1400 2670 0 1 {name=l438 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1430 2680 0 0 0.2 0.2 {}
C {capa.sym} 1660 2640 0 0 {name=CW_PH2 m=1 value=10f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1660 2610 0 1 {name=l439 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1660 2670 0 1 {name=l440 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1690 2680 0 0 0.2 0.2 {}
C {capa.sym} 1920 2640 0 0 {name=CW_PH1B m=1 value=10f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1920 2610 0 1 {name=l441 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1920 2670 0 1 {name=l442 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1950 2680 0 0 0.2 0.2 {}
C {capa.sym} 100 2840 0 0 {name=CW_PH2B m=1 value=10f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 100 2810 0 1 {name=l443 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 100 2870 0 1 {name=l444 sig_type=std_logic lab=VSS}
T {wire-load estimate} 130 2880 0 0 0.2 0.2 {}
C {capa.sym} 360 2840 0 0 {name=CW_CLK m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 360 2810 0 1 {name=l445 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 360 2870 0 1 {name=l446 sig_type=std_logic lab=VSS}
T {wire-load estimate} 390 2880 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 6640 0 0 {name=MF1P1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 6670 0 1 {name=h115 sig_type=std_logic lab=F1m}
C {lab_pin.sym} 1380 6640 0 0 {name=h116 sig_type=std_logic lab=A}
C {lab_pin.sym} 1420 6610 0 1 {name=h117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 6640 0 1 {name=h118 sig_type=std_logic lab=VDD}
T {TSPC toggle: min} 1430 6680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 6640 0 0 {name=MF1P2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 6670 0 1 {name=h119 sig_type=std_logic lab=F1x}
C {lab_pin.sym} 1640 6640 0 0 {name=h120 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1680 6610 0 1 {name=h121 sig_type=std_logic lab=F1m}
C {lab_pin.sym} 1680 6640 0 1 {name=h122 sig_type=std_logic lab=VDD}
T {long: X holds while CLK rises} 1690 6680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 6640 0 0 {name=MF1N1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 6610 0 1 {name=h123 sig_type=std_logic lab=F1x}
C {lab_pin.sym} 1900 6640 0 0 {name=h124 sig_type=std_logic lab=A}
C {lab_pin.sym} 1940 6670 0 1 {name=h125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 6640 0 1 {name=h126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 6840 0 0 {name=MF1P3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 6870 0 1 {name=h127 sig_type=std_logic lab=F1y}
C {lab_pin.sym} 80 6840 0 0 {name=h128 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 6810 0 1 {name=h129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 6840 0 1 {name=h130 sig_type=std_logic lab=VDD}
T {long: slow precharge while CLK falls} 130 6880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 6840 0 0 {name=MF1N2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 6810 0 1 {name=h131 sig_type=std_logic lab=F1y}
C {lab_pin.sym} 340 6840 0 0 {name=h132 sig_type=std_logic lab=F1x}
C {lab_pin.sym} 380 6870 0 1 {name=h133 sig_type=std_logic lab=F1n}
C {lab_pin.sym} 380 6840 0 1 {name=h134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 6840 0 0 {name=MF1N3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 6810 0 1 {name=h135 sig_type=std_logic lab=F1n}
C {lab_pin.sym} 600 6840 0 0 {name=h136 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 6870 0 1 {name=h137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 6840 0 1 {name=h138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 6840 0 0 {name=MF1P4 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 6870 0 1 {name=h139 sig_type=std_logic lab=A}
C {lab_pin.sym} 860 6840 0 0 {name=h140 sig_type=std_logic lab=F1y}
C {lab_pin.sym} 900 6810 0 1 {name=h141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 6840 0 1 {name=h142 sig_type=std_logic lab=VDD}
T {L 0.3: less leakage into a held low} 910 6880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 6840 0 0 {name=MF1N4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 6810 0 1 {name=h143 sig_type=std_logic lab=A}
C {lab_pin.sym} 1120 6840 0 0 {name=h144 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1160 6870 0 1 {name=h145 sig_type=std_logic lab=F1o}
C {lab_pin.sym} 1160 6840 0 1 {name=h146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 6840 0 0 {name=MF1N5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 6810 0 1 {name=h147 sig_type=std_logic lab=F1o}
C {lab_pin.sym} 1380 6840 0 0 {name=h148 sig_type=std_logic lab=F1y}
C {lab_pin.sym} 1420 6870 0 1 {name=h149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 6840 0 1 {name=h150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 6840 0 0 {name=MF2P1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 6870 0 1 {name=h151 sig_type=std_logic lab=F2m}
C {lab_pin.sym} 1640 6840 0 0 {name=h152 sig_type=std_logic lab=B}
C {lab_pin.sym} 1680 6810 0 1 {name=h153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 6840 0 1 {name=h154 sig_type=std_logic lab=VDD}
T {TSPC toggle: min} 1690 6880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 6840 0 0 {name=MF2P2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 6870 0 1 {name=h155 sig_type=std_logic lab=F2x}
C {lab_pin.sym} 1900 6840 0 0 {name=h156 sig_type=std_logic lab=A}
C {lab_pin.sym} 1940 6810 0 1 {name=h157 sig_type=std_logic lab=F2m}
C {lab_pin.sym} 1940 6840 0 1 {name=h158 sig_type=std_logic lab=VDD}
T {long: X holds while A rises} 1950 6880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 7040 0 0 {name=MF2N1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 7010 0 1 {name=h159 sig_type=std_logic lab=F2x}
C {lab_pin.sym} 80 7040 0 0 {name=h160 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 7070 0 1 {name=h161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 7040 0 1 {name=h162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 7040 0 0 {name=MF2P3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 7070 0 1 {name=h163 sig_type=std_logic lab=F2y}
C {lab_pin.sym} 340 7040 0 0 {name=h164 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 7010 0 1 {name=h165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 7040 0 1 {name=h166 sig_type=std_logic lab=VDD}
T {long: slow precharge while A falls} 390 7080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 7040 0 0 {name=MF2N2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 7010 0 1 {name=h167 sig_type=std_logic lab=F2y}
C {lab_pin.sym} 600 7040 0 0 {name=h168 sig_type=std_logic lab=F2x}
C {lab_pin.sym} 640 7070 0 1 {name=h169 sig_type=std_logic lab=F2n}
C {lab_pin.sym} 640 7040 0 1 {name=h170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 7040 0 0 {name=MF2N3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 7010 0 1 {name=h171 sig_type=std_logic lab=F2n}
C {lab_pin.sym} 860 7040 0 0 {name=h172 sig_type=std_logic lab=A}
C {lab_pin.sym} 900 7070 0 1 {name=h173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 7040 0 1 {name=h174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 7040 0 0 {name=MF2P4 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 7070 0 1 {name=h175 sig_type=std_logic lab=B}
C {lab_pin.sym} 1120 7040 0 0 {name=h176 sig_type=std_logic lab=F2y}
C {lab_pin.sym} 1160 7010 0 1 {name=h177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 7040 0 1 {name=h178 sig_type=std_logic lab=VDD}
T {L 0.3: less leakage into a held low} 1170 7080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 7040 0 0 {name=MF2N4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 7010 0 1 {name=h179 sig_type=std_logic lab=B}
C {lab_pin.sym} 1380 7040 0 0 {name=h180 sig_type=std_logic lab=A}
C {lab_pin.sym} 1420 7070 0 1 {name=h181 sig_type=std_logic lab=F2o}
C {lab_pin.sym} 1420 7040 0 1 {name=h182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 7040 0 0 {name=MF2N5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 7010 0 1 {name=h183 sig_type=std_logic lab=F2o}
C {lab_pin.sym} 1640 7040 0 0 {name=h184 sig_type=std_logic lab=F2y}
C {lab_pin.sym} 1680 7070 0 1 {name=h185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 7040 0 1 {name=h186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 7040 0 0 {name=MPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 7070 0 1 {name=h187 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1900 7040 0 0 {name=h188 sig_type=std_logic lab=B}
C {lab_pin.sym} 1940 7010 0 1 {name=h189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 7040 0 1 {name=h190 sig_type=std_logic lab=VDD}
T {min inverter} 1950 7080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 7240 0 0 {name=MNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 7210 0 1 {name=h191 sig_type=std_logic lab=bn}
C {lab_pin.sym} 80 7240 0 0 {name=h192 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 7270 0 1 {name=h193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 7240 0 1 {name=h194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 7240 0 0 {name=MP1A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 7270 0 1 {name=h195 sig_type=std_logic lab=h1}
C {lab_pin.sym} 340 7240 0 0 {name=h196 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 7210 0 1 {name=h197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 7240 0 1 {name=h198 sig_type=std_logic lab=VDD}
T {NOR, PH1 = A' B': 2x series pair} 390 7280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 7240 0 0 {name=MP1B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 7270 0 1 {name=h199 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 600 7240 0 0 {name=h200 sig_type=std_logic lab=A}
C {lab_pin.sym} 640 7210 0 1 {name=h201 sig_type=std_logic lab=h1}
C {lab_pin.sym} 640 7240 0 1 {name=h202 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 7240 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 7210 0 1 {name=h203 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 860 7240 0 0 {name=h204 sig_type=std_logic lab=A}
C {lab_pin.sym} 900 7270 0 1 {name=h205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 7240 0 1 {name=h206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 7240 0 0 {name=MN1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 7210 0 1 {name=h207 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1120 7240 0 0 {name=h208 sig_type=std_logic lab=B}
C {lab_pin.sym} 1160 7270 0 1 {name=h209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 7240 0 1 {name=h210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 7240 0 0 {name=MP2A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 7270 0 1 {name=h211 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1380 7240 0 0 {name=h212 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1420 7210 0 1 {name=h213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 7240 0 1 {name=h214 sig_type=std_logic lab=VDD}
T {NOR, PH2 = A' B: 2x series pair} 1430 7280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 7240 0 0 {name=MP2B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 7270 0 1 {name=h215 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1640 7240 0 0 {name=h216 sig_type=std_logic lab=A}
C {lab_pin.sym} 1680 7210 0 1 {name=h217 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1680 7240 0 1 {name=h218 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 7240 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 7210 0 1 {name=h219 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1900 7240 0 0 {name=h220 sig_type=std_logic lab=A}
C {lab_pin.sym} 1940 7270 0 1 {name=h221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 7240 0 1 {name=h222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 7440 0 0 {name=MN2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 7410 0 1 {name=h223 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 80 7440 0 0 {name=h224 sig_type=std_logic lab=bn}
C {lab_pin.sym} 120 7470 0 1 {name=h225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 7440 0 1 {name=h226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 7440 0 0 {name=MPD1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 7470 0 1 {name=h227 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 340 7440 0 0 {name=h228 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 380 7410 0 1 {name=h229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 7440 0 1 {name=h230 sig_type=std_logic lab=VDD}
T {drives 40 fF} 390 7480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 7440 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 7410 0 1 {name=h231 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 600 7440 0 0 {name=h232 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 640 7470 0 1 {name=h233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 7440 0 1 {name=h234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 7440 0 0 {name=MPD2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 7470 0 1 {name=h235 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 860 7440 0 0 {name=h236 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 900 7410 0 1 {name=h237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 7440 0 1 {name=h238 sig_type=std_logic lab=VDD}
T {drives 40 fF} 910 7480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 7440 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 7410 0 1 {name=h239 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1120 7440 0 0 {name=h240 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1160 7470 0 1 {name=h241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 7440 0 1 {name=h242 sig_type=std_logic lab=VSS}
