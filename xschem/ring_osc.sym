v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
L 4 120 -60 120 60 {}
L 4 -140 -40 -120 -40 {}
T {VDD} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VDD dir=inout}
L 4 -140 -20 -120 -20 {}
T {VSS} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VSS dir=inout}
L 4 -140 0 -120 0 {}
T {IB} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IB dir=inout}
L 4 120 -40 140 -40 {}
T {PH1} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=PH1 dir=out}
L 4 120 -20 140 -20 {}
T {PH2} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=PH2 dir=out}
L 4 120 0 140 0 {}
T {PH1B} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=PH1B dir=out}
L 4 120 20 140 20 {}
T {PH2B} 115 14 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=PH2B dir=out}
L 4 120 40 140 40 {}
T {CLK} 115 34 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=CLK dir=out}
T {@symname} -40 65 0 0 0.25 0.25 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
T {ring_osc.sym  starved ring, divide-by-4, two phases} -110 95 0 0 0.15 0.15 {}
