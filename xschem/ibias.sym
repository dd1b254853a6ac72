v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -50 120 -50 {}
L 4 -120 50 120 50 {}
L 4 -120 -50 -120 50 {}
L 4 120 -50 120 50 {}
L 4 -140 -30 -120 -30 {}
T {VDD} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=VDD dir=inout}
L 4 -140 -10 -120 -10 {}
T {VSS} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=VSS dir=inout}
L 4 120 -30 140 -30 {}
T {IB_RING} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=IB_RING dir=inout}
L 4 120 -10 140 -10 {}
T {IB_ENV} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=IB_ENV dir=inout}
L 4 120 10 140 10 {}
T {IB_CMP} 115 4 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=IB_CMP dir=inout}
L 4 120 30 140 30 {}
T {IB_REC} 115 24 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=IB_REC dir=inout}
T {@symname} -40 55 0 0 0.25 0.25 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
T {ibias.sym  self-biased nA reference, four sinks} -110 85 0 0 0.15 0.15 {}
