* idac supply rejection: full scale at VDD and VDDD of 1.08 and 1.32 V, reference on its own supply
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/idac_array.sp
.include $ROOT/spice/idac_core.sp
.include $ROOT/spice/idac_slice.sp

VA VDD 0 {vdd}
VD VDDD 0 {vddd}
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

* Code 255 in the reset order, then code 0 from 550 ns; four clock cycles take each code, then
* the clock stops low.
VCK1 CK1 0 PULSE(0 {vddd} 200n 0.1n 0.1n 19.9n 40n 4)
VCK2 CKS CK1 PULSE(0 {vddd} 600n 0.1n 0.1n 19.9n 40n 4)
RCK CKS CKI 50
XBCK CLK CKI VDDD 0 sg13g2_buf_4
VDH DHS 0 PWL(0 {vddd} 550n {vddd} 550.1n 0)
RDH DHS DHR 50
XBDH DHI DHR VDDD 0 sg13g2_buf_4
XBLO ULO 0 VDDD 0 sg13g2_buf_1
XBT TLO 0 VDDD 0 sg13g2_buf_1

.control
set num_threads=1
save i(vom) i(viref) v(iref)
foreach supply 1.08 1.32
  alter va dc=$supply
  alter vd dc=$supply
  tran 5n 0.9u
  meas tran i_high find i(vom) at=0.5u
  meas tran i_low find i(vom) at=0.9u
  meas tran i_ref find i(viref) at=0.5u
  meas tran v_pin find v(iref) at=0.5u
  let full = (i_high - i_low) * 1e6
  let reference = i_ref * 1e6
  set full_{$supply} = "$&full"
  set reference_{$supply} = "$&reference"
  set pin_{$supply} = "$&v_pin"
end
let fs_low = $full_1.08
let fs_high = $full_1.32
let shift = (fs_high - fs_low) / fs_low * 100
let shift_abs = abs(shift)
let ref_shift = ($reference_1.32 - $reference_1.08) / $reference_1.08 * 100
echo "fs_low_ua = $&fs_low"
echo "fs_high_ua = $&fs_high"
echo "fs_supply_pct = $&shift_abs"
echo "fs_supply_signed_pct = $&shift"
echo "iref_supply_pct = $&ref_shift"
let pin_low = $pin_1.08
let pin_shift = ($pin_1.32 - $pin_1.08) * 1000
echo "iref_pin_low_v = $&pin_low"
echo "iref_pin_supply_mv = $&pin_shift"
.endc
.end
