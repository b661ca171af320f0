v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -30 120 30 {}
T {@symname} -120 55 0 0 0.25 0.25 {}
T {@name} -120 -75 0 0 0.25 0.25 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 120 -10 140 -10 {}
L 4 0 -50 0 -30 {}
L 4 -60 30 -60 50 {}
L 4 -20 30 -20 50 {}
L 4 20 30 20 50 {}
L 4 60 30 60 50 {}
B 5 -62.5 47.5 -57.5 52.5 {name=C3 dir=out sim_pinnumber=1}
B 5 -22.5 47.5 -17.5 52.5 {name=C2 dir=out sim_pinnumber=2}
B 5 17.5 47.5 22.5 52.5 {name=C1 dir=out sim_pinnumber=3}
B 5 57.5 47.5 62.5 52.5 {name=C0 dir=out sim_pinnumber=4}
B 5 137.5 -12.5 142.5 -7.5 {name=DUMP dir=out sim_pinnumber=5}
B 5 -142.5 -12.5 -137.5 -7.5 {name=VBP dir=in sim_pinnumber=6}
B 5 -142.5 7.5 -137.5 12.5 {name=VBC dir=in sim_pinnumber=7}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout sim_pinnumber=8}
L 4 100 30 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout sim_pinnumber=9}
T {VBP} -115 -16 0 0 0.2 0.2 {}
T {VBC} -115 4 0 0 0.2 0.2 {}
T {DUMP} 115 -16 0 1 0.2 0.2 {}
T {VDD} -4 -25 3 1 0.2 0.2 {}
T {C3} -64 25 3 0 0.2 0.2 {}
T {C2} -24 25 3 0 0.2 0.2 {}
T {C1} 16 25 3 0 0.2 0.2 {}
T {C0} 56 25 3 0 0.2 0.2 {}
T {VSS} 96 25 3 0 0.2 0.2 {}
