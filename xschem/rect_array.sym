v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -110 130 -110 {}
L 4 -130 70 130 70 {}
L 4 -130 -110 -130 70 {}
L 4 130 -110 130 70 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=RF dir=in}
L 7 -150 -100 -130 -100 {}
T {RF} -125 -104 0 0 0.15 0.15 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VDD dir=inout}
L 7 -150 -80 -130 -80 {}
T {VDD} -125 -84 0 0 0.15 0.15 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=VSS dir=inout}
L 7 -150 -60 -130 -60 {}
T {VSS} -125 -64 0 0 0.15 0.15 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=PH1 dir=in}
L 7 -150 -40 -130 -40 {}
T {PH1} -125 -44 0 0 0.15 0.15 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=PH2 dir=in}
L 7 -150 -20 -130 -20 {}
T {PH2} -125 -24 0 0 0.15 0.15 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=PH1B dir=in}
L 7 -150 0 -130 0 {}
T {PH1B} -125 -4 0 0 0.15 0.15 {}
B 5 -152.5 17.5 -147.5 22.5 {name=PH2B dir=in}
L 7 -150 20 -130 20 {}
T {PH2B} -125 16 0 0 0.15 0.15 {}
B 5 -152.5 37.5 -147.5 42.5 {name=IB_REC dir=inout}
L 7 -150 40 -130 40 {}
T {IB_REC} -125 36 0 0 0.15 0.15 {}
T {@symname} -60 -135 0 0 0.25 0.25 {}
T {@name} 60 -135 0 0 0.25 0.25 {}
T {rect_array.sym  six-stage rectifier array} -130 80 0 0 0.15 0.15 {}
