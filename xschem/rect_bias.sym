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
L 4 -130 10 130 10 {}
L 4 -130 -110 -130 10 {}
L 4 130 -110 130 10 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=VDD dir=inout}
L 7 -150 -100 -130 -100 {}
T {VDD} -125 -104 0 0 0.15 0.15 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VSS dir=inout}
L 7 -150 -80 -130 -80 {}
T {VSS} -125 -84 0 0 0.15 0.15 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=IB_REC dir=inout}
L 7 -150 -60 -130 -60 {}
T {IB_REC} -125 -64 0 0 0.15 0.15 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VBN dir=out}
L 7 -150 -40 -130 -40 {}
T {VBN} -125 -44 0 0 0.15 0.15 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VBP dir=out}
L 7 -150 -20 -130 -20 {}
T {VBP} -125 -24 0 0 0.15 0.15 {}
T {@symname} -60 -135 0 0 0.25 0.25 {}
T {@name} 60 -135 0 0 0.25 0.25 {}
T {rect_bias.sym  battery replicas and followers} -130 20 0 0 0.15 0.15 {}
