* idac settling: full-scale steps into the row load
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/idac_array.sp
.include $ROOT/spice/idac_core.sp
.include $ROOT/spice/idac_slice.sp
* undrawn blocks; sign-off drops these copies where the blocks are listed cells
.include $ROOT/build/xschem/idac_bias.spice
.include $ROOT/build/xschem/idac_unit.spice
.include $ROOT/build/xschem/idac_split.spice
.include $ROOT/build/xschem/idac_driver.spice
.include $ROOT/build/xschem/idac_tgmux.spice
.include $ROOT/build/xschem/idac_clkbuf.spice

XSUP VDD VDDD 0 IREF DUMP TEST idac_supplies
XDUT VDD VDDD 0 IREF OUT DUMP TEST CLK ULO ULO ULO U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1 U0 B3 B2 B1 B0 TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO idac_core
XLOAD OUT 0 idac_row_load

* 25 MHz clock, rising edges at 0, 40 ns, ...
VCK CKS 0 PULSE(0 {vddd} 0 0.1n 0.1n 19.9n 40n)
RCK CKS CKI 50
XBCK CLK CKI VDDD 0 sg13g2_buf_4

* Reset order: code 255 turns on units 0 to 14 and every bit, units 15 to 17 stay dumped.
VD DS 0 PWL(0 0 121n 0 121.1n {vddd} 281n {vddd} 281.1n 0)
RD DS DIN 50
XBU0 U0 DIN VDDD 0 sg13g2_buf_1
XBU1 U1 DIN VDDD 0 sg13g2_buf_1
XBU2 U2 DIN VDDD 0 sg13g2_buf_1
XBU3 U3 DIN VDDD 0 sg13g2_buf_1
XBU4 U4 DIN VDDD 0 sg13g2_buf_1
XBU5 U5 DIN VDDD 0 sg13g2_buf_1
XBU6 U6 DIN VDDD 0 sg13g2_buf_1
XBU7 U7 DIN VDDD 0 sg13g2_buf_1
XBU8 U8 DIN VDDD 0 sg13g2_buf_1
XBU9 U9 DIN VDDD 0 sg13g2_buf_1
XBU10 U10 DIN VDDD 0 sg13g2_buf_1
XBU11 U11 DIN VDDD 0 sg13g2_buf_1
XBU12 U12 DIN VDDD 0 sg13g2_buf_1
XBU13 U13 DIN VDDD 0 sg13g2_buf_1
XBU14 U14 DIN VDDD 0 sg13g2_buf_1
XBB0 B0 DIN VDDD 0 sg13g2_buf_1
XBB1 B1 DIN VDDD 0 sg13g2_buf_1
XBB2 B2 DIN VDDD 0 sg13g2_buf_1
XBB3 B3 DIN VDDD 0 sg13g2_buf_1
XBLO ULO 0 VDDD 0 sg13g2_buf_1
XBT TLO 0 VDDD 0 sg13g2_buf_1

.control
set num_threads=1
save v(out) v(clk) v(vddd)
tran 0.1n 440n
let half = v(vddd)[0]/2
meas tran v_zero avg v(out) from=100n to=139n
meas tran v_full avg v(out) from=250n to=299n
meas tran v_end avg v(out) from=400n to=439n
meas tran t_up when v(clk)=$&half fall=1 from=130n
meas tran t_down when v(clk)=$&half fall=1 from=290n
let band = 0.5*(v_full-v_zero)/255
let err_up = abs(v(out)-v_full)
let err_down = abs(v(out)-v_end)
meas tran s_up when err_up=$&band cross=last from=$&t_up to=299n
meas tran s_down when err_down=$&band cross=last from=$&t_down to=439n
let up_ns = (s_up-t_up)*1e9
let down_ns = (s_down-t_down)*1e9
let settle = up_ns
if down_ns > up_ns
  let settle = down_ns
end
echo "settle_up_ns = $&up_ns"
echo "settle_down_ns = $&down_ns"
echo "settle_ns = $&settle"
echo "full_scale_v = $&v_full"
.endc
.end
