v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ibias.sch  self-biased nA reference, four sinks
------------------------------------------------------------} 0 -350 0 0 0.4 0.4 {}
T {Weak-inversion beta multiplier: I = n VT ln(8) / R, about 50 nA a branch.} 0 -200 0 0 0.25 0.25 {}
T {Self-cascode pairs on MN1, MP2 and the sinks: the kit nMOS has about 13%/V output conductance at nA, whatever its L.} 0 -180 0 0 0.25 0.25 {}
T {MN1 is built like the sinks, so the sink ratio holds over corners.} 0 -160 0 0 0.25 0.25 {}
T {The devices on vn and vp are kept small: their gate load sets how fast the loop settles after the kick.} 0 -140 0 0 0.25 0.25 {}
T {Start-up: su starts low, sk high, MK pulls vp down; MS2 then charges su and the inverter turns MK off.} 0 -120 0 0 0.25 0.25 {}
T {Once running, su sits at VDD through MS2 in triode, so the start-up draws leakage only.} 0 -100 0 0 0.25 0.25 {}
T {A falling rail drags su down through MS2 and CS holds it there, so the kick returns with the rail after a dip.} 0 -80 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 0 {name=p3 lab=IB_RING}
C {iopin.sym} -200 90 0 0 {name=p4 lab=IB_ENV}
C {iopin.sym} -200 120 0 0 {name=p5 lab=IB_CMP}
C {iopin.sym} -200 150 0 0 {name=p6 lab=IB_REC}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} 80 40 0 0 {name=l2 sig_type=std_logic lab=vn}
C {lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {diode; each sink is 0.45 of it} 130 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 40 0 0 {name=MN1T L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 10 0 1 {name=l5 sig_type=std_logic lab=vn}
C {lab_pin.sym} 340 40 0 0 {name=l6 sig_type=std_logic lab=vn}
C {lab_pin.sym} 380 70 0 1 {name=l7 sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 40 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {self-cascode top, as in the sinks} 390 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MN2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 10 0 1 {name=l9 sig_type=std_logic lab=vp}
C {lab_pin.sym} 600 40 0 0 {name=l10 sig_type=std_logic lab=vn}
C {lab_pin.sym} 640 70 0 1 {name=l11 sig_type=std_logic lab=vr}
C {lab_pin.sym} 640 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {8 x MN1: PTAT drop on R} 650 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 40 0 0 {name=MP1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 sig_type=std_logic lab=vp}
C {lab_pin.sym} 860 40 0 0 {name=l14 sig_type=std_logic lab=vp}
C {lab_pin.sym} 900 10 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 40 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {lvt: headroom at 0.8 V; small: light vp} 910 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 40 0 0 {name=MP2B L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 70 0 1 {name=l17 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1120 40 0 0 {name=l18 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1160 10 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 40 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {matches MP1} 1170 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 40 0 0 {name=MP2T L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l21 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1380 40 0 0 {name=l22 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1420 10 0 1 {name=l23 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1420 40 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {self-cascode top; small: light vp} 1430 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 240 0 0 {name=R1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 210 0 1 {name=l25 sig_type=std_logic lab=vr}
C {lab_pin.sym} 100 270 0 1 {name=l26 sig_type=std_logic lab=r1}
C {lab_pin.sym} 80 240 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {quarter of R: 50 nA} 130 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 240 0 0 {name=R2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 210 0 1 {name=l28 sig_type=std_logic lab=r1}
C {lab_pin.sym} 360 270 0 1 {name=l29 sig_type=std_logic lab=r2}
C {lab_pin.sym} 340 240 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {quarter of R: 50 nA} 390 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 240 0 0 {name=R3 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 210 0 1 {name=l31 sig_type=std_logic lab=r2}
C {lab_pin.sym} 620 270 0 1 {name=l32 sig_type=std_logic lab=r3}
C {lab_pin.sym} 600 240 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {quarter of R: 50 nA} 650 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 240 0 0 {name=R4 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 210 0 1 {name=l34 sig_type=std_logic lab=r3}
C {lab_pin.sym} 880 270 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 240 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {quarter of R: 50 nA} 910 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 240 0 0 {name=MS2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 270 0 1 {name=l37 sig_type=std_logic lab=su}
C {lab_pin.sym} 1120 240 0 0 {name=l38 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1160 210 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 240 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {weak copy: slower than vn} 1170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 240 0 0 {name=CS model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 210 0 1 {name=l41 sig_type=std_logic lab=su}
C {lab_pin.sym} 1400 270 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {holds su low on ramp and after a dip} 1430 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 440 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l43 sig_type=std_logic lab=sk}
C {lab_pin.sym} 80 440 0 0 {name=l44 sig_type=std_logic lab=su}
C {lab_pin.sym} 120 410 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 440 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {lvt, long: trips a threshold below VDD, little leakage} 130 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l47 sig_type=std_logic lab=sk}
C {lab_pin.sym} 340 440 0 0 {name=l48 sig_type=std_logic lab=su}
C {lab_pin.sym} 380 470 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 440 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {long: little crowbar} 390 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 440 0 0 {name=MK L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l51 sig_type=std_logic lab=vp}
C {lab_pin.sym} 600 440 0 0 {name=l52 sig_type=std_logic lab=sk}
C {lab_pin.sym} 640 470 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 440 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {kick; lvt: acts from a lower rail} 650 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 440 0 0 {name=MO_IB_RING L=1 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 410 0 1 {name=l55 sig_type=std_logic lab=y_IB_RING}
C {lab_pin.sym} 860 440 0 0 {name=l56 sig_type=std_logic lab=vn}
C {lab_pin.sym} 900 470 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 440 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {0.45 x MN1: 20 nA} 910 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 440 0 0 {name=MOT_IB_RING L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 410 0 1 {name=l59 sig_type=std_logic lab=IB_RING}
C {lab_pin.sym} 1120 440 0 0 {name=l60 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1160 470 0 1 {name=l61 sig_type=std_logic lab=y_IB_RING}
C {lab_pin.sym} 1160 440 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {self-cascode top: low rout, light vn} 1170 480 0 0 0.2 0.2 {}
C {capa.sym} 1400 440 0 0 {name=CW_IB_RING m=1 value=20f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1400 410 0 1 {name=l63 sig_type=std_logic lab=IB_RING}
C {lab_pin.sym} 1400 470 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1430 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MO_IB_ENV L=1 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l65 sig_type=std_logic lab=y_IB_ENV}
C {lab_pin.sym} 80 640 0 0 {name=l66 sig_type=std_logic lab=vn}
C {lab_pin.sym} 120 670 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 640 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {0.45 x MN1: 20 nA} 130 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 640 0 0 {name=MOT_IB_ENV L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 610 0 1 {name=l69 sig_type=std_logic lab=IB_ENV}
C {lab_pin.sym} 340 640 0 0 {name=l70 sig_type=std_logic lab=vn}
C {lab_pin.sym} 380 670 0 1 {name=l71 sig_type=std_logic lab=y_IB_ENV}
C {lab_pin.sym} 380 640 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {self-cascode top: low rout, light vn} 390 680 0 0 0.2 0.2 {}
C {capa.sym} 620 640 0 0 {name=CW_IB_ENV m=1 value=20f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 620 610 0 1 {name=l73 sig_type=std_logic lab=IB_ENV}
C {lab_pin.sym} 620 670 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {wire-load estimate} 650 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 640 0 0 {name=MO_IB_CMP L=1 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 610 0 1 {name=l75 sig_type=std_logic lab=y_IB_CMP}
C {lab_pin.sym} 860 640 0 0 {name=l76 sig_type=std_logic lab=vn}
C {lab_pin.sym} 900 670 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 640 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {0.45 x MN1: 20 nA} 910 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 640 0 0 {name=MOT_IB_CMP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 610 0 1 {name=l79 sig_type=std_logic lab=IB_CMP}
C {lab_pin.sym} 1120 640 0 0 {name=l80 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1160 670 0 1 {name=l81 sig_type=std_logic lab=y_IB_CMP}
C {lab_pin.sym} 1160 640 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {self-cascode top: low rout, light vn} 1170 680 0 0 0.2 0.2 {}
C {capa.sym} 1400 640 0 0 {name=CW_IB_CMP m=1 value=20f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1400 610 0 1 {name=l83 sig_type=std_logic lab=IB_CMP}
C {lab_pin.sym} 1400 670 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1430 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=MO_IB_REC L=1 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l85 sig_type=std_logic lab=y_IB_REC}
C {lab_pin.sym} 80 840 0 0 {name=l86 sig_type=std_logic lab=vn}
C {lab_pin.sym} 120 870 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 840 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {0.45 x MN1: 20 nA} 130 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 840 0 0 {name=MOT_IB_REC L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 810 0 1 {name=l89 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 340 840 0 0 {name=l90 sig_type=std_logic lab=vn}
C {lab_pin.sym} 380 870 0 1 {name=l91 sig_type=std_logic lab=y_IB_REC}
C {lab_pin.sym} 380 840 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {self-cascode top: low rout, light vn} 390 880 0 0 0.2 0.2 {}
C {capa.sym} 620 840 0 0 {name=CW_IB_REC m=1 value=20f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 620 810 0 1 {name=l93 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 620 870 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {wire-load estimate} 650 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1040 0 0 {name=MR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l95 sig_type=std_logic lab=su}
C {lab_pin.sym} 80 1040 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1070 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1040 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {off: leakage re-arm} 130 1080 0 0 0.2 0.2 {}
