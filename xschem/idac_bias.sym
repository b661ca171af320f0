v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 20 {}
T {@symname} -60 45 0 0 0.25 0.25 {}
T {@name} -60 -65 0 0 0.25 0.25 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IREF dir=inout sim_pinnumber=1}
B 5 77.5 -2.5 82.5 2.5 {name=VBP dir=out sim_pinnumber=2}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout sim_pinnumber=3}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout sim_pinnumber=4}
T {IREF} -55 -6 0 0 0.2 0.2 {}
T {VBP} 55 -6 0 1 0.2 0.2 {}
T {VDD} -4 -15 3 1 0.2 0.2 {}
T {VSS} -4 15 3 0 0.2 0.2 {}
