* idac power: whole DAC at 25 MS/s on alternating and random codes
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/idac_array.sp
.include $ROOT/spice/idac_core.sp
.include $ROOT/spice/idac_slice.sp
.include $ROOT/spice/idac_decoder_cosim.sp
.include $ROOT/build/power/stimulus.sp

* Trapezoidal steps and a looser relative tolerance, as in the ramp; the figure is an average.
* xtrtol=7 undoes the trtol of 1 that the decoder's XSPICE bridges impose on the whole circuit.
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

.csparam supply_a={vdd}
.csparam supply_d={vddd}

.control
set num_threads=1
save i(v.xsup.va) i(v.xsup.vd)
tran 1n $&stop_time 0 5n
* The average starts after reset, at the first code's clock edge.
meas tran i_analog avg i(v.xsup.va) from=$&codes_start to=$&stop_time
meas tran i_digital avg i(v.xsup.vd) from=$&codes_start to=$&stop_time
let analog_mw = -i_analog * supply_a * 1e3
let digital_mw = -i_digital * supply_d * 1e3
echo "analog_mw = $&analog_mw"
echo "digital_mw = $&digital_mw"
.endc
.end
