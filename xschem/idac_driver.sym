v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname sw=@sw"
template="name=x1 sw=4u"
}
V {}
S {}
E {}
B 4 -80 -30 80 30 {}
T {@symname} -80 55 0 0 0.25 0.25 {}
T {@name} -80 -75 0 0 0.25 0.25 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 -20 -50 -20 -30 {}
L 4 20 -50 20 -30 {}
L 4 0 30 0 50 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=C dir=inout sim_pinnumber=1}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CLK dir=in sim_pinnumber=2}
B 5 -102.5 7.5 -97.5 12.5 {name=D dir=in sim_pinnumber=3}
B 5 97.5 -12.5 102.5 -7.5 {name=DMP dir=out sim_pinnumber=4}
B 5 97.5 7.5 102.5 12.5 {name=OUT dir=out sim_pinnumber=5}
B 5 17.5 -52.5 22.5 -47.5 {name=VDDD dir=inout sim_pinnumber=6}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout sim_pinnumber=7}
T {CLK} -75 -16 0 0 0.2 0.2 {}
T {D} -75 4 0 0 0.2 0.2 {}
T {DMP} 75 -16 0 1 0.2 0.2 {}
T {OUT} 75 4 0 1 0.2 0.2 {}
T {C} -24 -25 3 1 0.2 0.2 {}
T {VDDD} 16 -25 3 1 0.2 0.2 {}
T {VSS} -4 25 3 0 0.2 0.2 {}
