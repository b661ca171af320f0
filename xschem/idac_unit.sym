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
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -2.5 47.5 2.5 52.5 {name=C dir=out sim_pinnumber=1}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VBP dir=in sim_pinnumber=2}
B 5 -82.5 7.5 -77.5 12.5 {name=VBC dir=in sim_pinnumber=3}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout sim_pinnumber=4}
T {VBP} -55 -16 0 0 0.2 0.2 {}
T {VBC} -55 4 0 0 0.2 0.2 {}
T {VDD} -4 -25 3 1 0.2 0.2 {}
T {C} -4 25 3 0 0.2 0.2 {}
