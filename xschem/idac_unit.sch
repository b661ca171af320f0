v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {28 um2 for 0.4 % sigma at 25 C, so the split's
four keep the binary total near 0.3 %; W/L 2.5
keeps Vdsat near 0.19 V; two halves, placed
point-symmetric in the array} 180 -290 0 0 0.25 0.25 {layer=4}
T {wide and short, low Vdsat for switch headroom
at slow} 180 30 0 0 0.25 0.25 {layer=4}
N 20 -130 20 -150 {lab=VDD}
N 20 -70 20 -50 {lab=S}
N 20 -100 110 -100 {lab=VDD}
N 20 30 20 10 {lab=S}
N 20 90 20 110 {lab=C}
N 20 60 110 60 {lab=VDD}
N 20 -290 20 -310 {lab=VDD}
N 20 -230 20 -210 {lab=S}
N 20 -260 110 -260 {lab=VDD}
C {devices/opin.sym} -300 -100 0 0 {name=p1 lab=C}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=VBP}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=VBC}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MSA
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MSB
w=4.2u
l=3.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l13 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 110 -260 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MC
w=10u
l=0.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 20 10 0 1 {name=l6 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 110 60 0 1 {name=l8 sig_type=std_logic lab=VDD}
