* idac ramp: whole DAC with the decoder co-simulated
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/idac_array.sp
.include $ROOT/spice/idac_core.sp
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
save i(v.xload.vr) i(v.xsup.vht) v(order_ok) v(xdut.xdrv0.gon) v(xdut.xdrv1.gon) v(xdut.xdrv2.gon) v(xdut.xdrv3.gon) v(xdut.xdrv4.gon) v(xdut.xdrv5.gon) v(xdut.xdrv6.gon) v(xdut.xdrv7.gon) v(xdut.xdrv8.gon) v(xdut.xdrv9.gon) v(xdut.xdrv10.gon) v(xdut.xdrv11.gon) v(xdut.xdrv12.gon) v(xdut.xdrv13.gon) v(xdut.xdrv14.gon) v(xdut.xdrv15.gon) v(xdut.xdrv16.gon) v(xdut.xdrv17.gon) v(xdut.xdrv18.gon) v(xdut.xdrv19.gon) v(xdut.xdrv20.gon) v(xdut.xdrv21.gon) v(xdut.xmux0.tselb) v(xdut.xmux1.tselb) v(xdut.xmux2.tselb) v(xdut.xmux3.tselb) v(xdut.xmux4.tselb) v(xdut.xmux5.tselb) v(xdut.xmux6.tselb) v(xdut.xmux7.tselb) v(xdut.xmux8.tselb) v(xdut.xmux9.tselb) v(xdut.xmux10.tselb) v(xdut.xmux11.tselb) v(xdut.xmux12.tselb) v(xdut.xmux13.tselb) v(xdut.xmux14.tselb) v(xdut.xmux15.tselb) v(xdut.xmux16.tselb) v(xdut.xmux17.tselb) v(xdut.xmux18.tselb) v(xdut.xmux19.tselb) v(xdut.xmux20.tselb) v(xdut.xmux21.tselb)
tran 1n $&stop_time 0 5n
let ramp_end = time[length(time) - 1]
echo "ramp_end_time $&ramp_end"
linearize i(v.xload.vr) i(v.xsup.vht) v(order_ok) v(xdut.xdrv0.gon) v(xdut.xdrv1.gon) v(xdut.xdrv2.gon) v(xdut.xdrv3.gon) v(xdut.xdrv4.gon) v(xdut.xdrv5.gon) v(xdut.xdrv6.gon) v(xdut.xdrv7.gon) v(xdut.xdrv8.gon) v(xdut.xdrv9.gon) v(xdut.xdrv10.gon) v(xdut.xdrv11.gon) v(xdut.xdrv12.gon) v(xdut.xdrv13.gon) v(xdut.xdrv14.gon) v(xdut.xdrv15.gon) v(xdut.xdrv16.gon) v(xdut.xdrv17.gon) v(xdut.xdrv18.gon) v(xdut.xdrv19.gon) v(xdut.xdrv20.gon) v(xdut.xdrv21.gon) v(xdut.xmux0.tselb) v(xdut.xmux1.tselb) v(xdut.xmux2.tselb) v(xdut.xmux3.tselb) v(xdut.xmux4.tselb) v(xdut.xmux5.tselb) v(xdut.xmux6.tselb) v(xdut.xmux7.tselb) v(xdut.xmux8.tselb) v(xdut.xmux9.tselb) v(xdut.xmux10.tselb) v(xdut.xmux11.tselb) v(xdut.xmux12.tselb) v(xdut.xmux13.tselb) v(xdut.xmux14.tselb) v(xdut.xmux15.tselb) v(xdut.xmux16.tselb) v(xdut.xmux17.tselb) v(xdut.xmux18.tselb) v(xdut.xmux19.tselb) v(xdut.xmux20.tselb) v(xdut.xmux21.tselb)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt i(v.xload.vr) i(v.xsup.vht) v(order_ok) v(xdut.xdrv0.gon) v(xdut.xdrv1.gon) v(xdut.xdrv2.gon) v(xdut.xdrv3.gon) v(xdut.xdrv4.gon) v(xdut.xdrv5.gon) v(xdut.xdrv6.gon) v(xdut.xdrv7.gon) v(xdut.xdrv8.gon) v(xdut.xdrv9.gon) v(xdut.xdrv10.gon) v(xdut.xdrv11.gon) v(xdut.xdrv12.gon) v(xdut.xdrv13.gon) v(xdut.xdrv14.gon) v(xdut.xdrv15.gon) v(xdut.xdrv16.gon) v(xdut.xdrv17.gon) v(xdut.xdrv18.gon) v(xdut.xdrv19.gon) v(xdut.xdrv20.gon) v(xdut.xdrv21.gon) v(xdut.xmux0.tselb) v(xdut.xmux1.tselb) v(xdut.xmux2.tselb) v(xdut.xmux3.tselb) v(xdut.xmux4.tselb) v(xdut.xmux5.tselb) v(xdut.xmux6.tselb) v(xdut.xmux7.tselb) v(xdut.xmux8.tselb) v(xdut.xmux9.tselb) v(xdut.xmux10.tselb) v(xdut.xmux11.tselb) v(xdut.xmux12.tselb) v(xdut.xmux13.tselb) v(xdut.xmux14.tselb) v(xdut.xmux15.tselb) v(xdut.xmux16.tselb) v(xdut.xmux17.tselb) v(xdut.xmux18.tselb) v(xdut.xmux19.tselb) v(xdut.xmux20.tselb) v(xdut.xmux21.tselb)
.endc
.end
