* idac demo: whole DAC, either test-mode readings of each branch or one order loaded and a few codes
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/idac_array.sp
.include $ROOT/spice/idac_core.sp
.include $ROOT/spice/idac_slice.sp
.include $ROOT/spice/idac_decoder_cosim.sp
.include $ROOT/build/demo/stimulus.sp

* At production test the tester's reference is set to 4 uA at the pin. The benches' mirror gives
* 3.885 uA at the pin from a 4 uA master at tt (median of the linearity bench's 20 seeds in the CI
* run of commit 9c61a33), so the demo's master is 4.118 uA.
.param iin = 4.118u

* The ramp's solver settings, but with Gear: under the trapezoidal rule the extracted slices'
* wiring at TEST rang by about 3 uA and biased every TEST reading by 240 nA.
.option reltol=1e-3 xtrtol=7 method=gear

XSUP VDD VDDD 0 IREF DUMP TEST idac_supplies
XDEC CLKD RST_N CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN LOAD SDI SDO ORDER_OK U17 U16 U15 U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1 U0 B3 B2 B1 B0 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 VDDD 0 idac_decoder_cosim
XDUT VDD VDDD 0 IREF OUT DUMP TEST CLKA U17 U16 U15 U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1 U0 B3 B2 B1 B0 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 idac_core
XLOAD OUT 0 idac_row_load

* 25 MHz clock through 50 Ohm, one kit buffer for the decoder and one for the drivers
VCK CKS 0 PULSE(0 {vddd} 0 0.1n 0.1n 19.9n 40n)
RCK CKS CKI 50
XBCKD CLKD CKI VDDD 0 sg13g2_buf_2
XBCKA CLKA CKI VDDD 0 sg13g2_buf_4

.control
set num_threads=1
save i(v.xload.vr) i(v.xsup.vht) v(order_ok) v(xdut.xslice0.xdrv_gon) v(xdut.xslice1.xdrv_gon) v(xdut.xslice2.xdrv_gon) v(xdut.xslice3.xdrv_gon) v(xdut.xslice4.xdrv_gon) v(xdut.xslice5.xdrv_gon) v(xdut.xslice6.xdrv_gon) v(xdut.xslice7.xdrv_gon) v(xdut.xslice8.xdrv_gon) v(xdut.xslice9.xdrv_gon) v(xdut.xslice10.xdrv_gon) v(xdut.xslice11.xdrv_gon) v(xdut.xslice12.xdrv_gon) v(xdut.xslice13.xdrv_gon) v(xdut.xslice14.xdrv_gon) v(xdut.xslice15.xdrv_gon) v(xdut.xslice16.xdrv_gon) v(xdut.xslice17.xdrv_gon) v(xdut.xslice18.xdrv_gon) v(xdut.xslice19.xdrv_gon) v(xdut.xslice20.xdrv_gon) v(xdut.xslice21.xdrv_gon)
tran 1n $&stop_time 0 5n
linearize i(v.xload.vr) i(v.xsup.vht) v(order_ok) v(xdut.xslice0.xdrv_gon) v(xdut.xslice1.xdrv_gon) v(xdut.xslice2.xdrv_gon) v(xdut.xslice3.xdrv_gon) v(xdut.xslice4.xdrv_gon) v(xdut.xslice5.xdrv_gon) v(xdut.xslice6.xdrv_gon) v(xdut.xslice7.xdrv_gon) v(xdut.xslice8.xdrv_gon) v(xdut.xslice9.xdrv_gon) v(xdut.xslice10.xdrv_gon) v(xdut.xslice11.xdrv_gon) v(xdut.xslice12.xdrv_gon) v(xdut.xslice13.xdrv_gon) v(xdut.xslice14.xdrv_gon) v(xdut.xslice15.xdrv_gon) v(xdut.xslice16.xdrv_gon) v(xdut.xslice17.xdrv_gon) v(xdut.xslice18.xdrv_gon) v(xdut.xslice19.xdrv_gon) v(xdut.xslice20.xdrv_gon) v(xdut.xslice21.xdrv_gon)
set wr_singlescale
set wr_vecnames
wrdata demo.txt i(v.xload.vr) i(v.xsup.vht) v(order_ok) v(xdut.xslice0.xdrv_gon) v(xdut.xslice1.xdrv_gon) v(xdut.xslice2.xdrv_gon) v(xdut.xslice3.xdrv_gon) v(xdut.xslice4.xdrv_gon) v(xdut.xslice5.xdrv_gon) v(xdut.xslice6.xdrv_gon) v(xdut.xslice7.xdrv_gon) v(xdut.xslice8.xdrv_gon) v(xdut.xslice9.xdrv_gon) v(xdut.xslice10.xdrv_gon) v(xdut.xslice11.xdrv_gon) v(xdut.xslice12.xdrv_gon) v(xdut.xslice13.xdrv_gon) v(xdut.xslice14.xdrv_gon) v(xdut.xslice15.xdrv_gon) v(xdut.xslice16.xdrv_gon) v(xdut.xslice17.xdrv_gon) v(xdut.xslice18.xdrv_gon) v(xdut.xslice19.xdrv_gon) v(xdut.xslice20.xdrv_gon) v(xdut.xslice21.xdrv_gon)
.endc
.end
