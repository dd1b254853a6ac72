v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rect_array.sch  six-stage rectifier with switched-capacitor bias
------------------------------------------------------------} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=RF}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=VDD}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -500 -210 0 0 {name=p4 lab=PH1}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=PH2}
C {ipin.sym} -500 -150 0 0 {name=p6 lab=PH1B}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=PH2B}
C {iopin.sym} -500 -90 0 0 {name=p8 lab=IB_REC}
C {rect_cell.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -150 -100 0 0 {name=l1 sig_type=std_logic lab=RF}
C {lab_pin.sym} -150 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -150 -60 0 0 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} -150 -40 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -150 -20 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -150 0 0 0 {name=l6 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -150 20 0 0 {name=l7 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -150 40 0 0 {name=l8 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} -150 60 0 0 {name=l9 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} -150 80 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -150 100 0 0 {name=l11 sig_type=std_logic lab=VBP}
T {stage 1} 160 -110 0 0 0.2 0.2 {}
C {rect_cell.sym} 420 0 0 0 {name=x2}
C {lab_pin.sym} 270 -100 0 0 {name=l14 sig_type=std_logic lab=RF}
C {lab_pin.sym} 270 -80 0 0 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 270 -60 0 0 {name=l16 sig_type=std_logic lab=N2}
C {lab_pin.sym} 270 -40 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -20 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 0 0 0 {name=l19 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 270 20 0 0 {name=l20 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 270 40 0 0 {name=l21 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 270 60 0 0 {name=l22 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 270 80 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 100 0 0 {name=l24 sig_type=std_logic lab=VBP}
T {stage 2} 580 -110 0 0 0.2 0.2 {}
C {rect_cell.sym} 840 0 0 0 {name=x3}
C {lab_pin.sym} 690 -100 0 0 {name=l27 sig_type=std_logic lab=RF}
C {lab_pin.sym} 690 -80 0 0 {name=l28 sig_type=std_logic lab=N2}
C {lab_pin.sym} 690 -60 0 0 {name=l29 sig_type=std_logic lab=N3}
C {lab_pin.sym} 690 -40 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 690 -20 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 690 0 0 0 {name=l32 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 690 20 0 0 {name=l33 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 690 40 0 0 {name=l34 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 690 60 0 0 {name=l35 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 690 80 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 690 100 0 0 {name=l37 sig_type=std_logic lab=VBP}
T {stage 3} 1000 -110 0 0 0.2 0.2 {}
C {rect_cell.sym} 1260 0 0 0 {name=x4}
C {lab_pin.sym} 1110 -100 0 0 {name=l40 sig_type=std_logic lab=RF}
C {lab_pin.sym} 1110 -80 0 0 {name=l41 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1110 -60 0 0 {name=l42 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1110 -40 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1110 -20 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 0 0 0 {name=l45 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1110 20 0 0 {name=l46 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1110 40 0 0 {name=l47 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1110 60 0 0 {name=l48 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1110 80 0 0 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1110 100 0 0 {name=l50 sig_type=std_logic lab=VBP}
T {stage 4} 1420 -110 0 0 0.2 0.2 {}
C {rect_cell.sym} 0 260 0 0 {name=x5}
C {lab_pin.sym} -150 160 0 0 {name=l53 sig_type=std_logic lab=RF}
C {lab_pin.sym} -150 180 0 0 {name=l54 sig_type=std_logic lab=N4}
C {lab_pin.sym} -150 200 0 0 {name=l55 sig_type=std_logic lab=N5}
C {lab_pin.sym} -150 220 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -150 240 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -150 260 0 0 {name=l58 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -150 280 0 0 {name=l59 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -150 300 0 0 {name=l60 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} -150 320 0 0 {name=l61 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} -150 340 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -150 360 0 0 {name=l63 sig_type=std_logic lab=VBP}
T {stage 5} 160 150 0 0 0.2 0.2 {}
C {rect_cell.sym} 420 260 0 0 {name=x6}
C {lab_pin.sym} 270 160 0 0 {name=l66 sig_type=std_logic lab=RF}
C {lab_pin.sym} 270 180 0 0 {name=l67 sig_type=std_logic lab=N5}
C {lab_pin.sym} 270 200 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 220 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 240 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 260 0 0 {name=l71 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 270 280 0 0 {name=l72 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 270 300 0 0 {name=l73 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 270 320 0 0 {name=l74 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 270 340 0 0 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 360 0 0 {name=l76 sig_type=std_logic lab=VBP}
T {stage 6} 580 150 0 0 0.2 0.2 {}
C {rect_bias.sym} 840 260 0 0 {name=xbias}
C {lab_pin.sym} 690 160 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 690 180 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 690 200 0 0 {name=l81 sig_type=std_logic lab=IB_REC}
C {lab_pin.sym} 690 220 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 690 240 0 0 {name=l83 sig_type=std_logic lab=VBP}
C {capa.sym} 1260 260 0 0 {name=CW_RF m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 230 0 0 {name=l85 sig_type=std_logic lab=RF}
C {lab_pin.sym} 1260 290 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1300 220 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=CW_VDD m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 490 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 550 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {wire-load estimate} 40 480 0 0 0.2 0.2 {}
C {capa.sym} 420 520 0 0 {name=CW_PH1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 490 0 0 {name=l93 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 420 550 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {wire-load estimate} 460 480 0 0 0.2 0.2 {}
C {capa.sym} 840 520 0 0 {name=CW_PH2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 490 0 0 {name=l97 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 840 550 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {wire-load estimate} 880 480 0 0 0.2 0.2 {}
C {capa.sym} 1260 520 0 0 {name=CW_PH1B m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 490 0 0 {name=l101 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1260 550 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1300 480 0 0 0.2 0.2 {}
C {capa.sym} 0 780 0 0 {name=CW_PH2B m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 750 0 0 {name=l105 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 0 810 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {wire-load estimate} 40 740 0 0 0.2 0.2 {}
