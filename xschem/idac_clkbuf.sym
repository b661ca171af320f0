v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
T {@symname} -60 55 0 0 0.25 0.25 {}
T {@name} -60 -75 0 0 0.25 0.25 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in sim_pinnumber=1}
B 5 77.5 -2.5 82.5 2.5 {name=CK dir=out sim_pinnumber=2}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDDD dir=inout sim_pinnumber=3}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout sim_pinnumber=4}
T {CLK} -55 -6 0 0 0.2 0.2 {}
T {CK} 55 -6 0 1 0.2 0.2 {}
T {VDDD} -4 -25 3 1 0.2 0.2 {}
T {VSS} -4 25 3 0 0.2 0.2 {}
