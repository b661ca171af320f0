* idac glitch: the major carry, 127 to 128 and back, into the row load, less the first-order step
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/idac_array.sp
.include $ROOT/spice/idac_core.sp
.include $ROOT/spice/idac_slice.sp
* undrawn blocks; sign-off drops these copies where the blocks are listed cells
.include $ROOT/build/xschem/idac_bias.spice
.include $ROOT/build/xschem/idac_driver.spice
.include $ROOT/build/xschem/idac_tgmux.spice
.include $ROOT/build/xschem/idac_clkbuf.spice

XSUP VDD VDDD 0 IREF DUMP TEST idac_supplies
XDUT VDD VDDD 0 IREF OUT DUMP TEST CLK ULO ULO ULO ULO ULO ULO ULO ULO ULO ULO U7 UHI UHI UHI UHI UHI UHI UHI B B B B TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO idac_core
XLOAD OUT 0 idac_row_load

* 25 MHz clock, rising edges at 0, 40 ns, ...
VCK CKS 0 PULSE(0 {vddd} 0 0.1n 0.1n 19.9n 40n)
RCK CKS CKI 50
XBCK CLK CKI VDDD 0 sg13g2_buf_4

* Reset order: 127 is units 0 to 6 and every bit, 128 is units 0 to 7. The lines change while
* CLK is high: code 0 goes to 127 on the falling edge at 60 ns, a step whose first-order fit
* gives tau and the delay, then the carry to 128 at 140 ns and back at 300 ns.
VD DS 0 PWL(0 0 121n 0 121.1n {vddd} 281n {vddd} 281.1n 0)
RD DS DIN 50
XBU7 U7 DIN VDDD 0 sg13g2_buf_1
VH HS 0 PWL(0 0 41n 0 41.1n {vddd})
RH HS HIN 50
XBHI UHI HIN VDDD 0 sg13g2_buf_4
VB BS 0 PWL(0 0 41n 0 41.1n {vddd} 121n {vddd} 121.1n 0 281n 0 281.1n {vddd})
RB BS BIN 50
XBB0 B BIN VDDD 0 sg13g2_buf_4
XBLO ULO 0 VDDD 0 sg13g2_buf_1
XBT TLO 0 VDDD 0 sg13g2_buf_1

.control
set num_threads=1
save v(out) v(clk) v(vddd)
tran 0.05n 420n
let half = v(vddd)[0]/2
meas tran t_up when v(clk)=$&half fall=1 from=130n
meas tran t_down when v(clk)=$&half fall=1 from=290n
meas tran v_low avg v(out) from=100n to=139n
meas tran v_high avg v(out) from=260n to=299n
meas tran v_end avg v(out) from=380n to=419n
meas tran t_first when v(clk)=$&half fall=1 from=50n
meas tran v_zero avg v(out) from=10n to=59n
let lsb = v_high - v_low
* first-order fit of the 0 to 127 step: 20 % at tau ln 1.25, 80 % at tau ln 5 after its start
let level_20 = v_zero + 0.2 * (v_low - v_zero)
let level_80 = v_zero + 0.8 * (v_low - v_zero)
meas tran t_20 when v(out)=$&level_20 rise=1 from=$&t_first
meas tran t_80 when v(out)=$&level_80 rise=1 from=$&t_first
let tau = (t_80 - t_20) / ln(4)
let delay = t_20 - tau * ln(1.25) - t_first
* the carry less the first-order step of that tau and delay, from each edge
let step_up = v_low + lsb * (1 - exp(-max(0, time - t_up - delay) / tau))
let step_down = v_high - (v_high - v_end) * (1 - exp(-max(0, time - t_down - delay) / tau))
let rise_error = v(out) - step_up
let fall_error = v(out) - step_down
meas tran area_up integ rise_error from=$&t_up to=$&t_up+40n
meas tran area_down integ fall_error from=$&t_down to=$&t_down+40n
meas tran peak_up max rise_error from=$&t_up to=$&t_up+40n
meas tran dip_up min rise_error from=$&t_up to=$&t_up+40n
meas tran peak_down max fall_error from=$&t_down to=$&t_down+40n
meas tran dip_down min fall_error from=$&t_down to=$&t_down+40n
let area_up_lsb_ns = area_up / lsb * 1e9
let area_down_lsb_ns = area_down / lsb * 1e9
let excursion_up_lsb = max(abs(peak_up), abs(dip_up)) / lsb
let excursion_down_lsb = max(abs(peak_down), abs(dip_down)) / lsb
let lsb_uv = lsb * 1e6
let tau_ns = tau * 1e9
let delay_ns = delay * 1e9
echo "lsb_uv = $&lsb_uv"
echo "tau_ns = $&tau_ns"
echo "delay_ns = $&delay_ns"
echo "area_up_lsb_ns = $&area_up_lsb_ns"
echo "area_down_lsb_ns = $&area_down_lsb_ns"
echo "excursion_up_lsb = $&excursion_up_lsb"
echo "excursion_down_lsb = $&excursion_down_lsb"
.endc
.end
