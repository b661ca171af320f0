* idac ramp: whole DAC with the decoder co-simulated
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/idac_array.sp
.include $ROOT/spice/idac_core.sp
.include $ROOT/spice/idac_slice.sp
.include $ROOT/spice/idac_decoder_cosim.sp
* The stimulus also holds the stop lines: the run ends at the first unit out of the state that
* its loaded rank gives, and ramp_post.tcl counts that stop as a state miss.
.include $ROOT/build/ramp/stimulus.sp

* Trapezoidal steps, a looser relative tolerance and a 5 ns step limit cut the run time by about
* 1.7 times against gear at 1e-4 with 1 ns steps. Trapezoidal steps ring in capacitor currents,
* so each code is read as the load resistor's current, 38 ns after the code reaches OUT.
* The decoder's XSPICE bridges make ngspice cut trtol to 1 for the whole circuit; xtrtol=7
* gives the analog part its usual value back.
.option reltol=1e-3 xtrtol=7 method=trap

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
save i(v.xload.vr) i(v.xsup.vht) v(order_ok) v(xdut.xslice0.xdrv_gon) v(xdut.xslice1.xdrv_gon) v(xdut.xslice2.xdrv_gon) v(xdut.xslice3.xdrv_gon) v(xdut.xslice4.xdrv_gon) v(xdut.xslice5.xdrv_gon) v(xdut.xslice6.xdrv_gon) v(xdut.xslice7.xdrv_gon) v(xdut.xslice8.xdrv_gon) v(xdut.xslice9.xdrv_gon) v(xdut.xslice10.xdrv_gon) v(xdut.xslice11.xdrv_gon) v(xdut.xslice12.xdrv_gon) v(xdut.xslice13.xdrv_gon) v(xdut.xslice14.xdrv_gon) v(xdut.xslice15.xdrv_gon) v(xdut.xslice16.xdrv_gon) v(xdut.xslice17.xdrv_gon) v(xdut.xslice18.xdrv_gon) v(xdut.xslice19.xdrv_gon) v(xdut.xslice20.xdrv_gon) v(xdut.xslice21.xdrv_gon) v(xdut.xslice0.xmux_tselb) v(xdut.xslice1.xmux_tselb) v(xdut.xslice2.xmux_tselb) v(xdut.xslice3.xmux_tselb) v(xdut.xslice4.xmux_tselb) v(xdut.xslice5.xmux_tselb) v(xdut.xslice6.xmux_tselb) v(xdut.xslice7.xmux_tselb) v(xdut.xslice8.xmux_tselb) v(xdut.xslice9.xmux_tselb) v(xdut.xslice10.xmux_tselb) v(xdut.xslice11.xmux_tselb) v(xdut.xslice12.xmux_tselb) v(xdut.xslice13.xmux_tselb) v(xdut.xslice14.xmux_tselb) v(xdut.xslice15.xmux_tselb) v(xdut.xslice16.xmux_tselb) v(xdut.xslice17.xmux_tselb) v(xdut.xslice18.xmux_tselb) v(xdut.xslice19.xmux_tselb) v(xdut.xslice20.xmux_tselb) v(xdut.xslice21.xmux_tselb)
tran 1n $&stop_time 0 5n
let ramp_end = time[length(time) - 1]
echo "ramp_end_time $&ramp_end"
linearize i(v.xload.vr) i(v.xsup.vht) v(order_ok) v(xdut.xslice0.xdrv_gon) v(xdut.xslice1.xdrv_gon) v(xdut.xslice2.xdrv_gon) v(xdut.xslice3.xdrv_gon) v(xdut.xslice4.xdrv_gon) v(xdut.xslice5.xdrv_gon) v(xdut.xslice6.xdrv_gon) v(xdut.xslice7.xdrv_gon) v(xdut.xslice8.xdrv_gon) v(xdut.xslice9.xdrv_gon) v(xdut.xslice10.xdrv_gon) v(xdut.xslice11.xdrv_gon) v(xdut.xslice12.xdrv_gon) v(xdut.xslice13.xdrv_gon) v(xdut.xslice14.xdrv_gon) v(xdut.xslice15.xdrv_gon) v(xdut.xslice16.xdrv_gon) v(xdut.xslice17.xdrv_gon) v(xdut.xslice18.xdrv_gon) v(xdut.xslice19.xdrv_gon) v(xdut.xslice20.xdrv_gon) v(xdut.xslice21.xdrv_gon) v(xdut.xslice0.xmux_tselb) v(xdut.xslice1.xmux_tselb) v(xdut.xslice2.xmux_tselb) v(xdut.xslice3.xmux_tselb) v(xdut.xslice4.xmux_tselb) v(xdut.xslice5.xmux_tselb) v(xdut.xslice6.xmux_tselb) v(xdut.xslice7.xmux_tselb) v(xdut.xslice8.xmux_tselb) v(xdut.xslice9.xmux_tselb) v(xdut.xslice10.xmux_tselb) v(xdut.xslice11.xmux_tselb) v(xdut.xslice12.xmux_tselb) v(xdut.xslice13.xmux_tselb) v(xdut.xslice14.xmux_tselb) v(xdut.xslice15.xmux_tselb) v(xdut.xslice16.xmux_tselb) v(xdut.xslice17.xmux_tselb) v(xdut.xslice18.xmux_tselb) v(xdut.xslice19.xmux_tselb) v(xdut.xslice20.xmux_tselb) v(xdut.xslice21.xmux_tselb)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt i(v.xload.vr) i(v.xsup.vht) v(order_ok) v(xdut.xslice0.xdrv_gon) v(xdut.xslice1.xdrv_gon) v(xdut.xslice2.xdrv_gon) v(xdut.xslice3.xdrv_gon) v(xdut.xslice4.xdrv_gon) v(xdut.xslice5.xdrv_gon) v(xdut.xslice6.xdrv_gon) v(xdut.xslice7.xdrv_gon) v(xdut.xslice8.xdrv_gon) v(xdut.xslice9.xdrv_gon) v(xdut.xslice10.xdrv_gon) v(xdut.xslice11.xdrv_gon) v(xdut.xslice12.xdrv_gon) v(xdut.xslice13.xdrv_gon) v(xdut.xslice14.xdrv_gon) v(xdut.xslice15.xdrv_gon) v(xdut.xslice16.xdrv_gon) v(xdut.xslice17.xdrv_gon) v(xdut.xslice18.xdrv_gon) v(xdut.xslice19.xdrv_gon) v(xdut.xslice20.xdrv_gon) v(xdut.xslice21.xdrv_gon) v(xdut.xslice0.xmux_tselb) v(xdut.xslice1.xmux_tselb) v(xdut.xslice2.xmux_tselb) v(xdut.xslice3.xmux_tselb) v(xdut.xslice4.xmux_tselb) v(xdut.xslice5.xmux_tselb) v(xdut.xslice6.xmux_tselb) v(xdut.xslice7.xmux_tselb) v(xdut.xslice8.xmux_tselb) v(xdut.xslice9.xmux_tselb) v(xdut.xslice10.xmux_tselb) v(xdut.xslice11.xmux_tselb) v(xdut.xslice12.xmux_tselb) v(xdut.xslice13.xmux_tselb) v(xdut.xslice14.xmux_tselb) v(xdut.xslice15.xmux_tselb) v(xdut.xslice16.xmux_tselb) v(xdut.xslice17.xmux_tselb) v(xdut.xslice18.xmux_tselb) v(xdut.xslice19.xmux_tselb) v(xdut.xslice20.xmux_tselb) v(xdut.xslice21.xmux_tselb)
.endc
.end
