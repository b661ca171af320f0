v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one source half exactly as drawn in a unit,
2 uA: a unit's two halves carry IREF} 180 -130 0 0 0.25 0.25 {layer=4}
T {unit cascode at half width, same density;
diode at VBC, the cascode gates} 180 30 0 0 0.25 0.25 {layer=4}
T {long pair, little CLM error at Vds = Vsg;
W trimmed to centre the full-scale error
over the corners (-0.5 % to 0.0 %)} 880 -130 0 0 0.25 0.25 {layer=4}
T {same as MB1} 880 30 0 0 0.25 0.25 {layer=4}
T {about 110 kOhm: 2 uA lifts VBP about 0.2 V
above the cascode gates, so the reference
cascode saturates at ff, 125 C} 900 210 0 0 0.25 0.25 {layer=4}
T {common gate: IREF passes straight to VBC;
wide and in weak inversion for a small Vdsat,
VBC sits only 0.28 V above VSS at slow} 180 230 0 0 0.25 0.25 {layer=4}
T {2 uA copy of the reference half} 180 430 0 0 0.25 0.25 {layer=4}
T {cascode like MRC, so the copy ignores VDD} 180 590 0 0 0.25 0.25 {layer=4}
T {dense diode near moderate inversion} 180 790 0 0 0.25 0.25 {layer=4}
T {sparse diode: VSET is the Vgs difference,
about PTAT, 0.13 V at slow and 0.21 V at fast,
width set for MCG's margin at slow} 180 950 0 0 0.25 0.25 {layer=4}
T {sinks MD2's current, MD1's size} 180 1110 0 0 0.25 0.25 {layer=4}
T {about 0.12 uA tail: a slow amplifier
that still finds its operating point} 880 430 0 0 0.25 0.25 {layer=4}
T {long, narrow PMOS pair for a low gm;
the pin's side drives VG} 880 590 0 0 0.25 0.25 {layer=4}
T {same as MPA} 880 750 0 0 0.25 0.25 {layer=4}
T {long mirror load: gain at 60 nA,
60 mV of margin at fast} 880 910 0 0 0.25 0.25 {layer=4}
T {same as MN1} 880 1070 0 0 0.25 0.25 {layer=4}
T {about 7.4 pF at VG, the dominant pole: crossover
near 9 kHz, below the pin's pole with 200 pF
(MCG's gm over the pin's capacitance, about 70 kHz)} 900 1270 0 0 0.25 0.25 {layer=4}
T {weak pull-up: X high while nothing runs} 1580 -130 0 0 0.25 0.25 {layer=4}
T {eight times MN1: pulls X low once the pair
nears balance, so the start-up stops as the
pin reaches VSET} 1580 30 0 0 0.25 0.25 {layer=4}
T {start-up follower: lifts VG while X is high;
off with its gate below its source, so it
leaks nothing into VG} 1580 190 0 0 0.25 0.25 {layer=4}
T {wire estimate (not a device)} 1600 390 0 0 0.25 0.25 {layer=4}
T {wire estimate (not a device)} 1600 530 0 0 0.25 0.25 {layer=4}
T {wire estimate (not a device)} 1600 670 0 0 0.25 0.25 {layer=4}
N 20 -130 20 -150 {lab=VDD}
N 20 -70 20 -50 {lab=RS}
N 20 -100 110 -100 {lab=VDD}
N 20 30 20 10 {lab=RS}
N 20 90 20 110 {lab=VBC}
N 20 60 110 60 {lab=VDD}
N 720 -130 720 -150 {lab=VDD}
N 720 -70 720 -50 {lab=B1}
N 720 -100 810 -100 {lab=VDD}
N 720 30 720 10 {lab=B1}
N 720 90 720 110 {lab=VBP}
N 720 60 810 60 {lab=VDD}
N 720 210 720 190 {lab=VBP}
N 720 270 720 290 {lab=VBC}
N 20 230 20 210 {lab=VBC}
N 20 290 20 310 {lab=IREF}
N 20 260 110 260 {lab=VSS}
N 20 430 20 410 {lab=VDD}
N 20 490 20 510 {lab=GS}
N 20 460 110 460 {lab=VDD}
N 20 590 20 570 {lab=GS}
N 20 650 20 670 {lab=A}
N 20 620 110 620 {lab=VDD}
N 20 790 20 770 {lab=A}
N 20 850 20 870 {lab=VSS}
N 20 820 110 820 {lab=VSS}
N 20 950 20 930 {lab=A}
N 20 1010 20 1030 {lab=VSET}
N 20 980 110 980 {lab=VSS}
N 20 1110 20 1090 {lab=VSET}
N 20 1170 20 1190 {lab=VSS}
N 20 1140 110 1140 {lab=VSS}
N 720 430 720 410 {lab=VDD}
N 720 490 720 510 {lab=T}
N 720 460 810 460 {lab=VDD}
N 720 590 720 570 {lab=T}
N 720 650 720 670 {lab=VG}
N 720 620 810 620 {lab=VDD}
N 720 750 720 730 {lab=T}
N 720 810 720 830 {lab=M}
N 720 780 810 780 {lab=VDD}
N 720 910 720 890 {lab=M}
N 720 970 720 990 {lab=VSS}
N 720 940 810 940 {lab=VSS}
N 720 1070 720 1050 {lab=VG}
N 720 1130 720 1150 {lab=VSS}
N 720 1100 810 1100 {lab=VSS}
N 720 1270 720 1250 {lab=VG}
N 720 1330 720 1350 {lab=VSS}
N 1420 -130 1420 -150 {lab=VDD}
N 1420 -70 1420 -50 {lab=X}
N 1420 -100 1510 -100 {lab=VDD}
N 1420 30 1420 10 {lab=X}
N 1420 90 1420 110 {lab=VSS}
N 1420 60 1510 60 {lab=VSS}
N 1420 190 1420 170 {lab=VDD}
N 1420 250 1420 270 {lab=VG}
N 1420 220 1510 220 {lab=VSS}
N 1420 390 1420 370 {lab=VBC}
N 1420 450 1420 470 {lab=VSS}
N 1420 530 1420 510 {lab=VBP}
N 1420 590 1420 610 {lab=VSS}
N 1420 670 1420 650 {lab=IREF}
N 1420 730 1420 750 {lab=VSS}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -300 -60 0 0 {name=p2 lab=VG}
C {devices/ipin.sym} -300 -40 0 0 {name=p7 lab=CG}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=VBC}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MR
w=4.2u
l=3.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 110 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MRC
w=5u
l=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 20 10 0 1 {name=l6 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 110 60 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MB1
w=12.2u
l=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l11 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 810 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=MB2
w=12.2u
l=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 60 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 10 0 1 {name=l14 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 720 110 0 1 {name=l15 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 810 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 720 240 0 0 {name=RL
w=0.5u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=3
m=1
}
C {devices/lab_pin.sym} 720 190 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 290 0 1 {name=l18 sig_type=std_logic lab=VBC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MCG
w=40u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 260 0 0 {name=l19 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 20 210 0 1 {name=l20 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 20 310 0 1 {name=l21 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 110 260 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MGR
w=4.2u
l=3.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 460 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 410 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 510 0 1 {name=l25 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 110 460 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MGC
w=5u
l=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 620 0 0 {name=l27 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 20 570 0 1 {name=l28 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 20 670 0 1 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 110 620 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MD1
w=1u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 820 0 0 {name=l31 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 770 0 1 {name=l32 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 870 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 820 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MD2
w=3.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 980 0 0 {name=l35 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 930 0 1 {name=l36 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l37 sig_type=std_logic lab=VSET}
C {devices/lab_pin.sym} 110 980 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MN3
w=1u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l39 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l40 sig_type=std_logic lab=VSET}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 1140 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 460 0 0 {name=MT
w=0.5u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 460 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 410 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 510 0 1 {name=l45 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 810 460 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 620 0 0 {name=MPA
w=0.6u
l=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 620 0 0 {name=l47 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 720 570 0 1 {name=l48 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 720 670 0 1 {name=l49 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 810 620 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 780 0 0 {name=MPB
w=0.6u
l=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 780 0 0 {name=l51 sig_type=std_logic lab=VSET}
C {devices/lab_pin.sym} 720 730 0 1 {name=l52 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 720 830 0 1 {name=l53 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 810 780 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 940 0 0 {name=MN1
w=0.5u
l=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 940 0 0 {name=l55 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 720 890 0 1 {name=l56 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 720 990 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 940 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=MN2
w=0.5u
l=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l59 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l60 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 810 1100 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 1300 0 0 {name=CC
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l63 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 720 1350 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MSW
w=0.15u
l=80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l67 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1510 -100 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=MSA
w=4u
l=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l69 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l70 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1510 60 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=MSU
w=0.15u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l73 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l75 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1510 220 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1420 420 0 0 {name=CW1
m=1
value=50f}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l77 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1420 560 0 0 {name=CW2
m=1
value=50f}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l79 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1420 700 0 0 {name=CW3
m=1
value=50f}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l81 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l82 sig_type=std_logic lab=VSS}
