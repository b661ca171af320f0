v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two in series, two in parallel: unit W/L, four
unit areas} 180 -130 0 0 0.25 0.25 {layer=4}
T {two in series, two in parallel: unit W/L, four
unit areas} 180 10 0 0 0.25 0.25 {layer=4}
T {two in series, two in parallel: unit W/L, four
unit areas} 180 150 0 0 0.25 0.25 {layer=4}
T {two in series, two in parallel: unit W/L, four
unit areas} 180 290 0 0 0.25 0.25 {layer=4}
T {same as the unit cascode} 180 430 0 0 0.25 0.25 {layer=4}
T {copies IREF into the VBC replica} 880 -130 0 0 0.25 0.25 {layer=4}
T {4 uA sink, Vdsat well below VBC at slow} 880 10 0 0 0.25 0.25 {layer=4}
T {4 uA sink, Vdsat well below VBC at slow} 880 150 0 0 0.25 0.25 {layer=4}
T {replica diode: VBC rises with VDD and falls
with |Vth|, sized for about 0.1 V of source-
device margin at every corner} 880 290 0 0 0.25 0.25 {layer=4}
T {wire estimate (not a device)} 880 430 0 0 0.25 0.25 {layer=4}
T {wire estimate (not a device)} 880 570 0 0 0.25 0.25 {layer=4}
N 20 -130 20 -150 {lab=VDD}
N 20 -70 20 -50 {lab=R1}
N 20 -100 110 -100 {lab=VDD}
N 20 10 20 -10 {lab=R1}
N 20 70 20 90 {lab=RS}
N 20 40 110 40 {lab=VDD}
N 20 150 20 130 {lab=VDD}
N 20 210 20 230 {lab=R3}
N 20 180 110 180 {lab=VDD}
N 20 290 20 270 {lab=R3}
N 20 350 20 370 {lab=RS}
N 20 320 110 320 {lab=VDD}
N 20 430 20 410 {lab=RS}
N 20 490 20 510 {lab=IREF}
N 20 460 110 460 {lab=VDD}
N 720 -130 720 -150 {lab=VDD}
N 720 -70 720 -50 {lab=NF}
N 720 -100 810 -100 {lab=VDD}
N 720 10 720 -10 {lab=NF}
N 720 70 720 90 {lab=VSS}
N 720 40 810 40 {lab=VSS}
N 720 150 720 130 {lab=VBC}
N 720 210 720 230 {lab=VSS}
N 720 180 810 180 {lab=VSS}
N 720 290 720 270 {lab=VDD}
N 720 350 720 370 {lab=VBC}
N 720 320 810 320 {lab=VDD}
N 700 430 700 410 {lab=IREF}
N 700 490 700 510 {lab=VSS}
N 700 570 700 550 {lab=VBC}
N 700 630 700 650 {lab=VSS}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -300 -60 0 0 {name=p2 lab=VBC}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MR1
w=6u
l=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 110 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=MR2
w=6u
l=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l6 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 110 40 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MR3
w=6u
l=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 180 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 130 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 110 180 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MR4
w=6u
l=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 320 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 270 0 1 {name=l14 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 20 370 0 1 {name=l15 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 110 320 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MRC
w=10u
l=0.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 460 0 0 {name=l17 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 20 410 0 1 {name=l18 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 20 510 0 1 {name=l19 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 110 460 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MF
w=6u
l=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l21 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l23 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 810 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MN1
w=4u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 40 0 0 {name=l25 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l26 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 720 90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 0 0 {name=MN2
w=4u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 180 0 0 {name=l29 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 720 130 0 1 {name=l30 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 720 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 180 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=MD
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 320 0 0 {name=l33 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 720 270 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 370 0 1 {name=l35 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 810 320 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 700 460 0 0 {name=CW1
m=1
value=50f}
C {devices/lab_pin.sym} 700 410 0 1 {name=l37 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 700 510 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 600 0 0 {name=CW2
m=1
value=50f}
C {devices/lab_pin.sym} 700 550 0 1 {name=l39 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 700 650 0 1 {name=l40 sig_type=std_logic lab=VSS}
