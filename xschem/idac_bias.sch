v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one source half exactly as drawn in a unit,
2 uA: a unit's two halves carry IREF} 180 -130 0 0 0.25 0.25 {layer=4}
T {unit cascode at half width, same density;
diode at the pin: IREF is VBC} 180 30 0 0 0.25 0.25 {layer=4}
T {long pair, little CLM error at Vds = Vsg;
W trimmed to centre the full-scale error
over the corners (-0.5 % to 0.0 %)} 880 -130 0 0 0.25 0.25 {layer=4}
T {same as MB1} 880 30 0 0 0.25 0.25 {layer=4}
T {about 110 kOhm: 2 uA lifts VBP about 0.2 V
above the cascode gates, so the reference
cascode saturates at ff, 125 C} 900 210 0 0 0.25 0.25 {layer=4}
T {wire estimate (not a device)} 900 390 0 0 0.25 0.25 {layer=4}
T {wire estimate (not a device)} 900 530 0 0 0.25 0.25 {layer=4}
N 20 -130 20 -150 {lab=VDD}
N 20 -70 20 -50 {lab=RS}
N 20 -100 110 -100 {lab=VDD}
N 20 30 20 10 {lab=RS}
N 20 90 20 110 {lab=IREF}
N 20 60 110 60 {lab=VDD}
N 720 -130 720 -150 {lab=VDD}
N 720 -70 720 -50 {lab=B1}
N 720 -100 810 -100 {lab=VDD}
N 720 30 720 10 {lab=B1}
N 720 90 720 110 {lab=VBP}
N 720 60 810 60 {lab=VDD}
N 720 210 720 190 {lab=VBP}
N 720 270 720 290 {lab=IREF}
N 720 390 720 370 {lab=IREF}
N 720 450 720 470 {lab=VSS}
N 720 530 720 510 {lab=VBP}
N 720 590 720 610 {lab=VSS}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -300 -60 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=VSS}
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
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 10 0 1 {name=l6 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=IREF}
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
C {devices/lab_pin.sym} 720 290 0 1 {name=l18 sig_type=std_logic lab=IREF}
C {devices/capa.sym} 720 420 0 0 {name=CW1
m=1
value=50f}
C {devices/lab_pin.sym} 720 370 0 1 {name=l19 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 720 470 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 560 0 0 {name=CW2
m=1
value=50f}
C {devices/lab_pin.sym} 720 510 0 1 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 610 0 1 {name=l22 sig_type=std_logic lab=VSS}
