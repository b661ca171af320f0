v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four unit source devices in two halves each,
16 uA, 0.2 % total sigma} 180 -130 0 0 0.25 0.25 {layer=4}
T {four unit source devices in two halves each,
16 uA, 0.2 % total sigma} 180 10 0 0 0.25 0.25 {layer=4}
T {four unit source devices in two halves each,
16 uA, 0.2 % total sigma} 180 150 0 0 0.25 0.25 {layer=4}
T {four unit source devices in two halves each,
16 uA, 0.2 % total sigma} 180 290 0 0 0.25 0.25 {layer=4}
T {0.25 uA branch, 30 um2 for about 1 % a branch;
W/L 1.2 keeps the split source 70 mV into
saturation at fast (m=8 of 64
branches)} 880 -130 0 0 0.25 0.25 {layer=4}
T {0.25 uA branch, 30 um2 for about 1 % a branch;
W/L 1.2 keeps the split source 70 mV into
saturation at fast (m=4 of 64
branches)} 880 10 0 0 0.25 0.25 {layer=4}
T {0.25 uA branch, 30 um2 for about 1 % a branch;
W/L 1.2 keeps the split source 70 mV into
saturation at fast (m=2 of 64
branches)} 880 150 0 0 0.25 0.25 {layer=4}
T {0.25 uA branch, 30 um2 for about 1 % a branch;
W/L 1.2 keeps the split source 70 mV into
saturation at fast (m=1 of 64
branches)} 880 290 0 0 0.25 0.25 {layer=4}
T {0.25 uA branch, 30 um2 for about 1 % a branch;
W/L 1.2 keeps the split source 70 mV into
saturation at fast (m=49: rest of
the 64 branches)} 880 430 0 0 0.25 0.25 {layer=4}
T {second half, placed point-symmetric to
the first in the array} 180 430 0 0 0.25 0.25 {layer=4}
T {second half, placed point-symmetric to
the first in the array} 180 570 0 0 0.25 0.25 {layer=4}
T {second half, placed point-symmetric to
the first in the array} 180 710 0 0 0.25 0.25 {layer=4}
T {second half, placed point-symmetric to
the first in the array} 180 850 0 0 0.25 0.25 {layer=4}
N 20 -130 20 -150 {lab=VDD}
N 20 -70 20 -50 {lab=S}
N 20 -100 110 -100 {lab=VDD}
N 20 10 20 -10 {lab=VDD}
N 20 70 20 90 {lab=S}
N 20 40 110 40 {lab=VDD}
N 20 150 20 130 {lab=VDD}
N 20 210 20 230 {lab=S}
N 20 180 110 180 {lab=VDD}
N 20 290 20 270 {lab=VDD}
N 20 350 20 370 {lab=S}
N 20 320 110 320 {lab=VDD}
N 720 -130 720 -150 {lab=S}
N 720 -70 720 -50 {lab=C3}
N 720 -100 810 -100 {lab=VDD}
N 720 10 720 -10 {lab=S}
N 720 70 720 90 {lab=C2}
N 720 40 810 40 {lab=VDD}
N 720 150 720 130 {lab=S}
N 720 210 720 230 {lab=C1}
N 720 180 810 180 {lab=VDD}
N 720 290 720 270 {lab=S}
N 720 350 720 370 {lab=C0}
N 720 320 810 320 {lab=VDD}
N 720 430 720 410 {lab=S}
N 720 490 720 510 {lab=DS}
N 720 460 810 460 {lab=VDD}
N 20 430 20 410 {lab=VDD}
N 20 490 20 510 {lab=S}
N 20 460 110 460 {lab=VDD}
N 20 570 20 550 {lab=VDD}
N 20 630 20 650 {lab=S}
N 20 600 110 600 {lab=VDD}
N 20 710 20 690 {lab=VDD}
N 20 770 20 790 {lab=S}
N 20 740 110 740 {lab=VDD}
N 20 850 20 830 {lab=VDD}
N 20 910 20 930 {lab=S}
N 20 880 110 880 {lab=VDD}
C {devices/opin.sym} -300 -100 0 0 {name=p1 lab=C3}
C {devices/opin.sym} -300 -60 0 0 {name=p2 lab=C2}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=C1}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=C0}
C {devices/opin.sym} -300 60 0 0 {name=p5 lab=DUMP}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -300 140 0 0 {name=p7 lab=VBC}
C {devices/iopin.sym} -300 180 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 220 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MS0A
w=4.2u
l=3.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 110 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=MS1A
w=4.2u
l=3.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 110 40 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MS2A
w=4.2u
l=3.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 180 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 130 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 110 180 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MS3A
w=4.2u
l=3.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 320 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 270 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 370 0 1 {name=l15 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 110 320 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MS0B
w=4.2u
l=3.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 460 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 410 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 510 0 1 {name=l46 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 110 460 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MS1B
w=4.2u
l=3.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 650 0 1 {name=l50 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 110 600 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=MS2B
w=4.2u
l=3.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 740 0 0 {name=l52 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 690 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 790 0 1 {name=l54 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 110 740 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MS3B
w=4.2u
l=3.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 880 0 0 {name=l56 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 830 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 930 0 1 {name=l58 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 110 880 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MC3
w=6u
l=5u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l17 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l18 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l19 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 810 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 40 0 0 {name=MC2
w=6u
l=5u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 40 0 0 {name=l21 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l22 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 720 90 0 1 {name=l23 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 810 40 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 180 0 0 {name=MC1
w=6u
l=5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 180 0 0 {name=l25 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 720 130 0 1 {name=l26 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 720 230 0 1 {name=l27 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 810 180 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=MC0
w=6u
l=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 320 0 0 {name=l29 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 720 270 0 1 {name=l30 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 720 370 0 1 {name=l31 sig_type=std_logic lab=C0}
C {devices/lab_pin.sym} 810 320 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 460 0 0 {name=MCD
w=6u
l=5u
ng=1
m=49
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 460 0 0 {name=l33 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 720 410 0 1 {name=l34 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 720 510 0 1 {name=l35 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 810 460 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 720 570 720 550 {lab=DS}
N 720 630 720 650 {lab=DUMP}
N 720 600 810 600 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MLD
w=64u
l=0.3u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 550 0 1 {name=l41 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 720 650 0 1 {name=l42 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 810 600 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {always on: holds the 49 dumped branches near the switched
branches' drain voltage, so the split stays even} 860 580 0 0 0.25 0.25 {layer=4}
