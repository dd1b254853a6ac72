v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
limiter.sch  shunt rail limiter: high-Vt sense, resistor, wide shunt
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 150 100 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 300 0 0 {name=MPS L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 300 2 0 {name=l2 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 330 0 0 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {sense unit, high Vt: knee above 1.25 V at ff 70 C} 170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 300 0 0 {name=RS W=0.35 L=1080 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 270 0 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 330 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 300 2 0 {name=l7 sig_type=std_logic lab=VSS}
T {1 MOhm, shunt gate drive} 690 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 0 0 {name=MSH L=0.15 W=1500 nf=150 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 300 2 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1160 330 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 300 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {shunt, 1.6 mA near threshold at ss 0 C} 1210 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 300 0 0 {name=CFF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 270 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 330 0 0 {name=l13 sig_type=std_logic lab=N1}
T {0.2 pF feed-forward zero: phase margin; larger couples the rising rail onto the shunt at start-up} 1730 280 0 0 0.2 0.2 {}
