v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local clock} -20 -230 0 0 0.4 0.4 {}
T {minimum logic} 180 -130 0 0 0.25 0.25 {layer=4}
T {minimum logic} 180 10 0 0 0.25 0.25 {layer=4}
T {master latch, transparent while CLK is high} -20 130 0 0 0.4 0.4 {}
T {input gate, open while CLK is high} 180 230 0 0 0.25 0.25 {layer=4}
T {input gate, open while CLK is high} 180 370 0 0 0.25 0.25 {layer=4}
T {minimum logic} 180 510 0 0 0.25 0.25 {layer=4}
T {minimum logic} 180 650 0 0 0.25 0.25 {layer=4}
T {drives the present latch's input gate} 180 790 0 0 0.25 0.25 {layer=4}
T {drives the present latch's input gate} 180 930 0 0 0.25 0.25 {layer=4}
T {weak feedback gate, closed while CLK is low} 180 1070 0 0 0.25 0.25 {layer=4}
T {weak feedback gate, closed while CLK is low} 180 1210 0 0 0.25 0.25 {layer=4}
T {present latch, transparent while CLK is low} 680 130 0 0 0.4 0.4 {}
T {input gate, open while CLK is low} 880 230 0 0 0.25 0.25 {layer=4}
T {input gate, open while CLK is low} 880 370 0 0 0.25 0.25 {layer=4}
T {minimum logic} 880 510 0 0 0.25 0.25 {layer=4}
T {minimum logic} 880 650 0 0 0.25 0.25 {layer=4}
T {minimum logic} 880 790 0 0 0.25 0.25 {layer=4}
T {minimum logic} 880 930 0 0 0.25 0.25 {layer=4}
T {weak feedback gate, closed while CLK is high} 880 1070 0 0 0.25 0.25 {layer=4}
T {weak feedback gate, closed while CLK is high} 880 1210 0 0 0.25 0.25 {layer=4}
T {low-crossing gate drivers: strong pull-down, weak pull-up} 1380 -230 0 0 0.4 0.4 {}
T {strong pull-down, weak pull-up: both switches
briefly on (low crossing)} 1580 -130 0 0 0.25 0.25 {layer=4}
T {strong pull-down, weak pull-up: both switches
briefly on (low crossing)} 1580 10 0 0 0.25 0.25 {layer=4}
T {strong pull-down, weak pull-up: both switches
briefly on (low crossing)} 1580 150 0 0 0.25 0.25 {layer=4}
T {strong pull-down, weak pull-up: both switches
briefly on (low crossing)} 1580 290 0 0 0.25 0.25 {layer=4}
T {switch pair} 1380 410 0 0 0.4 0.4 {}
T {width sw scales with the branch current: 4 um for a
unit (1 um a uA), 0.5, 1, 2 and 4 um for bits 0 to 3
(2 um a uA); 4 um keeps a unit's C 35 mV lower
than 2 um} 1580 510 0 0 0.25 0.25 {layer=4}
T {matches SO, so C stays put as a unit
changes sides} 1580 650 0 0 0.25 0.25 {layer=4}
N 20 -130 20 -150 {lab=CKB}
N 20 -70 20 -50 {lab=VSS}
N 20 -100 110 -100 {lab=VSS}
N 20 10 20 -10 {lab=VDDD}
N 20 70 20 90 {lab=CKB}
N 20 40 110 40 {lab=VDDD}
N 20 230 20 210 {lab=D}
N 20 290 20 310 {lab=NM}
N 20 260 110 260 {lab=VSS}
N 20 370 20 350 {lab=NM}
N 20 430 20 450 {lab=D}
N 20 400 110 400 {lab=VDDD}
N 20 510 20 490 {lab=MB}
N 20 570 20 590 {lab=VSS}
N 20 540 110 540 {lab=VSS}
N 20 650 20 630 {lab=VDDD}
N 20 710 20 730 {lab=MB}
N 20 680 110 680 {lab=VDDD}
N 20 790 20 770 {lab=M}
N 20 850 20 870 {lab=VSS}
N 20 820 110 820 {lab=VSS}
N 20 930 20 910 {lab=VDDD}
N 20 990 20 1010 {lab=M}
N 20 960 110 960 {lab=VDDD}
N 20 1070 20 1050 {lab=M}
N 20 1130 20 1150 {lab=NM}
N 20 1100 110 1100 {lab=VSS}
N 20 1210 20 1190 {lab=NM}
N 20 1270 20 1290 {lab=M}
N 20 1240 110 1240 {lab=VDDD}
N 720 230 720 210 {lab=M}
N 720 290 720 310 {lab=N1}
N 720 260 810 260 {lab=VSS}
N 720 370 720 350 {lab=N1}
N 720 430 720 450 {lab=M}
N 720 400 810 400 {lab=VDDD}
N 720 510 720 490 {lab=QB}
N 720 570 720 590 {lab=VSS}
N 720 540 810 540 {lab=VSS}
N 720 650 720 630 {lab=VDDD}
N 720 710 720 730 {lab=QB}
N 720 680 810 680 {lab=VDDD}
N 720 790 720 770 {lab=Q}
N 720 850 720 870 {lab=VSS}
N 720 820 810 820 {lab=VSS}
N 720 930 720 910 {lab=VDDD}
N 720 990 720 1010 {lab=Q}
N 720 960 810 960 {lab=VDDD}
N 720 1070 720 1050 {lab=Q}
N 720 1130 720 1150 {lab=N1}
N 720 1100 810 1100 {lab=VSS}
N 720 1210 720 1190 {lab=N1}
N 720 1270 720 1290 {lab=Q}
N 720 1240 810 1240 {lab=VDDD}
N 1420 -130 1420 -150 {lab=GON}
N 1420 -70 1420 -50 {lab=VSS}
N 1420 -100 1510 -100 {lab=VSS}
N 1420 10 1420 -10 {lab=VDDD}
N 1420 70 1420 90 {lab=GON}
N 1420 40 1510 40 {lab=VDDD}
N 1420 150 1420 130 {lab=GDM}
N 1420 210 1420 230 {lab=VSS}
N 1420 180 1510 180 {lab=VSS}
N 1420 290 1420 270 {lab=VDDD}
N 1420 350 1420 370 {lab=GDM}
N 1420 320 1510 320 {lab=VDDD}
N 1420 510 1420 490 {lab=C}
N 1420 570 1420 590 {lab=OUT}
N 1420 540 1510 540 {lab=VDDD}
N 1420 650 1420 630 {lab=C}
N 1420 710 1420 730 {lab=DMP}
N 1420 680 1510 680 {lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=CKN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=CKP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l6 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 110 40 0 1 {name=l8 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1N
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 260 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 210 0 1 {name=l10 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 110 260 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M1P
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 400 0 0 {name=l13 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 350 0 1 {name=l14 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 110 400 0 1 {name=l16 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MI1N
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 540 0 0 {name=l17 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 20 490 0 1 {name=l18 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 20 590 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 540 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MI1P
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 680 0 0 {name=l21 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 20 630 0 1 {name=l22 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 730 0 1 {name=l23 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 110 680 0 1 {name=l24 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MI2N
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 820 0 0 {name=l25 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 20 770 0 1 {name=l26 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 20 870 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 820 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MI2P
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 960 0 0 {name=l29 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 20 910 0 1 {name=l30 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l31 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 110 960 0 1 {name=l32 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M2N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l33 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l34 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l35 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 110 1100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1240 0 0 {name=M2P
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l37 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l38 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l39 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 110 1240 0 1 {name=l40 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=T1N
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 260 0 0 {name=l41 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 720 210 0 1 {name=l42 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 720 310 0 1 {name=l43 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 810 260 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=T1P
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 400 0 0 {name=l45 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 350 0 1 {name=l46 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 450 0 1 {name=l47 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 810 400 0 1 {name=l48 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=I1N
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 540 0 0 {name=l49 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 490 0 1 {name=l50 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 720 590 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 540 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 680 0 0 {name=I1P
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 680 0 0 {name=l53 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 630 0 1 {name=l54 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 720 730 0 1 {name=l55 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 810 680 0 1 {name=l56 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 820 0 0 {name=I2N
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 820 0 0 {name=l57 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 720 770 0 1 {name=l58 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 720 870 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 820 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=I2P
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 960 0 0 {name=l61 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 720 910 0 1 {name=l62 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 720 1010 0 1 {name=l63 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 810 960 0 1 {name=l64 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=T2N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l65 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l66 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l67 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 810 1100 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1240 0 0 {name=T2P
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1240 0 0 {name=l69 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 720 1190 0 1 {name=l70 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 1290 0 1 {name=l71 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 810 1240 0 1 {name=l72 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=GON
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l73 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l74 sig_type=std_logic lab=GON}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1510 -100 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 40 0 0 {name=GOP
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l77 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l78 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l79 sig_type=std_logic lab=GON}
C {devices/lab_pin.sym} 1510 40 0 1 {name=l80 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=GDN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l81 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l82 sig_type=std_logic lab=GDM}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1510 180 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=GDP
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l85 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l86 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l87 sig_type=std_logic lab=GDM}
C {devices/lab_pin.sym} 1510 320 0 1 {name=l88 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 540 0 0 {name=SO
w=sw
l=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l89 sig_type=std_logic lab=GON}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l90 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l91 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1510 540 0 1 {name=l92 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 680 0 0 {name=SD
w=sw
l=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 680 0 0 {name=l93 sig_type=std_logic lab=GDM}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l94 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l95 sig_type=std_logic lab=DMP}
C {devices/lab_pin.sym} 1510 680 0 1 {name=l96 sig_type=std_logic lab=VDDD}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=C}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=D}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=DMP}
C {devices/opin.sym} -300 60 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=VDDD}
C {devices/iopin.sym} -300 140 0 0 {name=p7 lab=VSS}
