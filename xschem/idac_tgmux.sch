v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum logic} 180 -130 0 0 0.25 0.25 {layer=4}
T {minimum logic} 180 10 0 0 0.25 0.25 {layer=4}
T {short channel: low on-resistance, sets DMP in normal mode} 180 150 0 0 0.25 0.25 {layer=4}
T {as DN; conducts only with DUMP held high} 180 290 0 0 0.25 0.25 {layer=4}
T {short channel: low gate and off leakage into TEST} 880 -130 0 0 0.25 0.25 {layer=4}
T {long channel, no channel leakage into TEST} 880 10 0 0 0.25 0.25 {layer=4}
N 20 -130 20 -150 {lab=TSELB}
N 20 -70 20 -50 {lab=VSS}
N 20 -100 110 -100 {lab=VSS}
N 20 10 20 -10 {lab=VDDD}
N 20 70 20 90 {lab=TSELB}
N 20 40 110 40 {lab=VDDD}
N 20 150 20 130 {lab=DMP}
N 20 210 20 230 {lab=DUMP}
N 20 180 110 180 {lab=VSS}
N 20 290 20 270 {lab=DUMP}
N 20 350 20 370 {lab=DMP}
N 20 320 110 320 {lab=VDDD}
N 720 -130 720 -150 {lab=DMP}
N 720 -70 720 -50 {lab=TEST}
N 720 -100 810 -100 {lab=VSS}
N 720 10 720 -10 {lab=TEST}
N 720 70 720 90 {lab=DMP}
N 720 40 810 40 {lab=VDDD}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=DMP}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=DUMP}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=TEST}
C {devices/ipin.sym} -300 20 0 0 {name=p4 lab=TSEL}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=IN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=IP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l6 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 110 40 0 1 {name=l8 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=DN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 180 0 0 {name=l9 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 20 130 0 1 {name=l10 sig_type=std_logic lab=DMP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 110 180 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=DP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 320 0 0 {name=l13 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 20 270 0 1 {name=l14 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 20 370 0 1 {name=l15 sig_type=std_logic lab=DMP}
C {devices/lab_pin.sym} 110 320 0 1 {name=l16 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=TN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l17 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l18 sig_type=std_logic lab=DMP}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l19 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 810 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 40 0 0 {name=TP
w=2u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 40 0 0 {name=l21 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l22 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 720 90 0 1 {name=l23 sig_type=std_logic lab=DMP}
C {devices/lab_pin.sym} 810 40 0 1 {name=l24 sig_type=std_logic lab=VDDD}
