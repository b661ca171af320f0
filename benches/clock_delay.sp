* idac clock delay: CLK pin to the drivers' capture clock, at the kit's Liberty temperatures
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
XDUT VDD VDDD 0 IREF OUT DUMP TEST CLK ULO ULO ULO DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO idac_core
XLOAD OUT 0 idac_row_load

* CLK from an sg13g2_buf_2, as the decoder's constraints assume, with 20 fF of wire
VCK CKS 0 PULSE(0 {vddd} 0 0.1n 0.1n 19.9n 40n)
RCK CKS CKI 50
XBCK CLK CKI VDDD 0 sg13g2_buf_2
CWP CLK 0 20f
RDH VDDD DHS 50
XBDH DHI DHS VDDD 0 sg13g2_buf_4
XBLO ULO 0 VDDD 0 sg13g2_buf_1
XBT TLO 0 VDDD 0 sg13g2_buf_1

.control
set num_threads=1
save v(clk) v(xdut.ck) v(xdut.xslice0.xdrv_ckb) v(xdut.xslice21.xdrv_ckb) v(vddd)
* The kit's slow Liberty is at 125 C and its fast at -40 C; run at slow and at fast for ss and ff.
foreach celsius 125 -40
  option temp=$celsius
  tran 0.1n 90n
  let half = v(vddd)[0]/2
  let low = v(vddd)[0]*0.2
  let high = v(vddd)[0]*0.8
  meas tran fall_delay trig v(clk) val=$&half fall=2 targ v(xdut.ck) val=$&half fall=2
  meas tran rise_delay trig v(clk) val=$&half rise=2 targ v(xdut.ck) val=$&half rise=2
  meas tran far_fall_delay trig v(clk) val=$&half fall=2 targ v(xdut.xslice21.xdrv_ckb) val=$&half rise=2
  meas tran ck_fall_time trig v(xdut.ck) val=$&high fall=2 targ v(xdut.ck) val=$&low fall=2
  meas tran pin_fall_time trig v(clk) val=$&high fall=2 targ v(clk) val=$&low fall=2
  let fall_ns = fall_delay*1e9
  let rise_ns = rise_delay*1e9
  let far_ns = far_fall_delay*1e9
  let transition_ns = ck_fall_time*1e9
  let pin_ns = pin_fall_time*1e9
  if $celsius lt 0
    echo "fall_delay_m40c_ns = $&fall_ns"
    echo "rise_delay_m40c_ns = $&rise_ns"
    echo "ckb_fall_delay_m40c_ns = $&far_ns"
    echo "ck_fall_time_m40c_ns = $&transition_ns"
    echo "pin_fall_time_m40c_ns = $&pin_ns"
  else
    echo "fall_delay_125c_ns = $&fall_ns"
    echo "rise_delay_125c_ns = $&rise_ns"
    echo "ckb_fall_delay_125c_ns = $&far_ns"
    echo "ck_fall_time_125c_ns = $&transition_ns"
    echo "pin_fall_time_125c_ns = $&pin_ns"
  end
end
.endc
.end
