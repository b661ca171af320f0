v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drivers' clock buffer} -20 -230 0 0 0.4 0.4 {}
T {about 5 fF at the CLK pin} 180 -130 0 0 0.25 0.25 {layer=4}
T {about 5 fF at the CLK pin} 180 10 0 0 0.25 0.25 {layer=4}
T {22 drivers' clock inputs and their net,
about 0.2 pF: fanout 4 from the first stage} 180 230 0 0 0.25 0.25 {layer=4}
T {22 drivers' clock inputs and their net,
about 0.2 pF: fanout 4 from the first stage} 180 370 0 0 0.25 0.25 {layer=4}
T {wire estimate, between stages (not a device)} 180 550 0 0 0.25 0.25 {layer=4}
N 20 -130 20 -150 {lab=CKI}
N 20 -70 20 -50 {lab=VSS}
N 20 -100 110 -100 {lab=VSS}
N 20 10 20 -10 {lab=VDDD}
N 20 70 20 90 {lab=CKI}
N 20 40 110 40 {lab=VDDD}
N 20 230 20 210 {lab=CK}
N 20 290 20 310 {lab=VSS}
N 20 260 110 260 {lab=VSS}
N 20 370 20 350 {lab=VDDD}
N 20 430 20 450 {lab=CK}
N 20 400 110 400 {lab=VDDD}
N 0 550 0 530 {lab=CKI}
N 0 610 0 630 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=N1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=P1
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l6 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 110 40 0 1 {name=l8 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=N2
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 260 0 0 {name=l9 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 20 210 0 1 {name=l10 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 260 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=P2
w=8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 400 0 0 {name=l13 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 20 350 0 1 {name=l14 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 110 400 0 1 {name=l16 sig_type=std_logic lab=VDDD}
C {devices/capa.sym} 0 580 0 0 {name=CWI
m=1
value=2f}
C {devices/lab_pin.sym} 0 530 0 1 {name=l17 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 0 630 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -300 -60 0 0 {name=p2 lab=CK}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=VSS}
