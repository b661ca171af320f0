* idac startup: both supplies ramp from 0 V with IREF flowing from the reference, code 255 held
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/idac_array.sp
.include $ROOT/spice/idac_core.sp
.include $ROOT/spice/idac_slice.sp

VA VDD 0 PWL(0 0 1u {vdd})
VD VDDD 0 PWL(0 0 1u {vddd})
VR VREF 0 {vref}
VIREF IREF IRP 0
XREF IRP VREF 0 idac_reference
VHD HD 0 {vhold}
RHD HD DUMP 10
VHT HT 0 {vhold}
RHT HT TEST 10

XDUT VDD VDDD 0 IREF OUT DUMP TEST CLK ULO ULO ULO DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO idac_core
VOM OUT OUTL 0
XLOAD OUTL 0 idac_row_load

* Code 255 in the reset order; the clock runs four cycles after the ramp, then stops low.
VCK CKS 0 PULSE(0 {vddd} 1.2u 0.1n 0.1n 19.9n 40n 4)
RCK CKS CKI 50
XBCK CLK CKI VDDD 0 sg13g2_buf_4
RDH VDDD DHS 50
XBDH DHI DHS VDDD 0 sg13g2_buf_4
XBLO ULO 0 VDDD 0 sg13g2_buf_1
XBT TLO 0 VDDD 0 sg13g2_buf_1

.control
set num_threads=1
save i(vom) i(va) i(vd) i(viref) v(iref) v(xdut.vbp) v(xdut.vbc)
* Steps of at most 2 ns: with 5 ns steps ngspice stopped 0.66 us into the ramp at the crossing of
* ss with low passives, on a smooth rise of the start-up node (doc/design_notes.md).
tran 5n 6u 0 2n
meas tran i_full find i(vom) at=6u
meas tran i_ref find i(viref) at=6u
meas tran v_bp find v(xdut.vbp) at=6u
meas tran v_pin find v(iref) at=6u
let fs_error = (i_full / (16 * i_ref) - 1) * 100
echo "fs_error_pct = $&fs_error"
echo "vbp_v = $&v_bp"
echo "iref_pin_v = $&v_pin"
.endc
.end
