* idac bias: saturation margin of every bias, unit, cascode and switch device at code 255
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/idac_array.sp
.include $ROOT/spice/idac_core.sp
.include $ROOT/spice/idac_slice.sp

XSUP VDD VDDD 0 IREF DUMP TEST idac_supplies
XDUT VDD VDDD 0 IREF OUT DUMP TEST CLK ULO ULO ULO DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO idac_core
XLOAD OUT 0 idac_row_load

* Code 255 is taken on the falling CLK edge at 2 ns, and the margins are read 1 us later, when
* the cascode bias has settled from the edge.
VCK CKS 0 PWL(0 {vddd} 2n {vddd} 2.5n 0)
RCK CKS CKI 50
XBCK CLK CKI VDDD 0 sg13g2_buf_4
RDH VDDD DHS 50
XBDH DHI DHS VDDD 0 sg13g2_buf_4
XBLO ULO 0 VDDD 0 sg13g2_buf_1
XBT TLO 0 VDDD 0 sg13g2_buf_1

* Saturation voltages of the array devices come from replicas outside the DAC, each at its
* device's gate and source voltage, because the extracted array renumbers its devices. The
* replicas take the sizes of idac_unit and idac_split; on the schematic array their margins
* agreed with the devices' own within 0.4 mV at slow and fast.
* array nodes, copied to the top level, by the extracted array's names
BSU0 SU0 0 V = v(xdut.xarray.xu0_s)
BSU1 SU1 0 V = v(xdut.xarray.xu1_s)
BSU2 SU2 0 V = v(xdut.xarray.xu2_s)
BSU3 SU3 0 V = v(xdut.xarray.xu3_s)
BSU4 SU4 0 V = v(xdut.xarray.xu4_s)
BSU5 SU5 0 V = v(xdut.xarray.xu5_s)
BSU6 SU6 0 V = v(xdut.xarray.xu6_s)
BSU7 SU7 0 V = v(xdut.xarray.xu7_s)
BSU8 SU8 0 V = v(xdut.xarray.xu8_s)
BSU9 SU9 0 V = v(xdut.xarray.xu9_s)
BSU10 SU10 0 V = v(xdut.xarray.xu10_s)
BSU11 SU11 0 V = v(xdut.xarray.xu11_s)
BSU12 SU12 0 V = v(xdut.xarray.xu12_s)
BSU13 SU13 0 V = v(xdut.xarray.xu13_s)
BSU14 SU14 0 V = v(xdut.xarray.xu14_s)
BSU15 SU15 0 V = v(xdut.xarray.xu15_s)
BSU16 SU16 0 V = v(xdut.xarray.xu16_s)
BSU17 SU17 0 V = v(xdut.xarray.xu17_s)
BSS SS 0 V = v(xdut.xarray.xsplit_s)
BSD SD 0 V = v(xdut.xarray.xsplit_ds)

* source device halves: gate VBP, source VDD
XRS 0 xdut.vbp VDD VDD sg13_lv_pmos w=4.2u l=3.36u ng=1
* unit cascodes: gate at the IREF pin, source at the unit's S node
XRC0 0 IREF SU0 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC1 0 IREF SU1 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC2 0 IREF SU2 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC3 0 IREF SU3 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC4 0 IREF SU4 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC5 0 IREF SU5 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC6 0 IREF SU6 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC7 0 IREF SU7 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC8 0 IREF SU8 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC9 0 IREF SU9 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC10 0 IREF SU10 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC11 0 IREF SU11 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC12 0 IREF SU12 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC13 0 IREF SU13 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC14 0 IREF SU14 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC15 0 IREF SU15 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC16 0 IREF SU16 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC17 0 IREF SU17 VDD sg13_lv_pmos w=10u l=0.4u ng=2
* split cascode and the dump holder
XRSC 0 IREF SS VDD sg13_lv_pmos w=6u l=5u ng=1
XRLD DUMP 0 SD VDD sg13_lv_pmos w=64u l=0.3u ng=16

.control
set num_threads=1
tran 1n 1u
let last = length(time) - 1
let vdd = v(vdd)[last]
let vddd = v(vddd)[last]

* every switch in the state of code 255, or no margin figure
let wrong = 0
foreach branch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 18 19 20 21
  let gate = v(xdut.xslice{$branch}.xdrv.gon)[last]
  if gate gt 0.3 * vddd
    let wrong = wrong + 1
  end
end
foreach branch 15 16 17
  let gate = v(xdut.xslice{$branch}.xdrv.gon)[last]
  if gate lt 0.7 * vddd
    let wrong = wrong + 1
  end
end
echo "switches_wrong = $&wrong"

let iref_pin = v(iref)[last]
let vbp = v(xdut.vbp)[last]
echo "iref_pin_v = $&iref_pin"
echo "vbp_v = $&vbp"
let worst = 1

* bias; MB1 is the upper half of a series pair and runs in triode by design
foreach device xmr xmrc xmb2
  let m = abs(@n.xdut.xbias.{$device}.nsg13_lv_pmos[vds]) - @n.xdut.xbias.{$device}.nsg13_lv_pmos[vdss]
  echo "margin_bias_{$device}_v = $&m"
  if m lt worst
    let worst = m
  end
end

* units, source device and cascode
let source_vdss = @n.xrs.nsg13_lv_pmos[vdss]
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let m = vdd - v(su{$unit})[last] - source_vdss
  echo "margin_unit{$unit}_ms_v = $&m"
  if m lt worst
    let worst = m
  end
  let m = v(su{$unit})[last] - v(xdut.c{$unit})[last] - @n.xrc{$unit}.nsg13_lv_pmos[vdss]
  echo "margin_unit{$unit}_mc_v = $&m"
  if m lt worst
    let worst = m
  end
end

* split section: source devices, bit and dump cascodes, dump holder
let m = vdd - v(ss)[last] - source_vdss
echo "margin_split_ms_v = $&m"
if m lt worst
  let worst = m
end
let cascode_vdss = @n.xrsc.nsg13_lv_pmos[vdss]
foreach bit 0 1 2 3
  let m = v(ss)[last] - v(xdut.cb{$bit})[last] - cascode_vdss
  echo "margin_split_bit{$bit}_v = $&m"
  if m lt worst
    let worst = m
  end
end
let m = v(ss)[last] - v(sd)[last] - cascode_vdss
echo "margin_split_dump_v = $&m"
if m lt worst
  let worst = m
end
let m = v(sd)[last] - v(dump)[last] - @n.xrld.nsg13_lv_pmos[vdss]
echo "margin_split_mld_v = $&m"
if m lt worst
  let worst = m
end

* conducting switch of each branch: OUT side for units 0 to 14 and the bits, dump side for 15 to 17
foreach branch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 18 19 20 21
  let m = abs(@n.xdut.xslice{$branch}.xdrv.xso.nsg13_lv_pmos[vds]) - @n.xdut.xslice{$branch}.xdrv.xso.nsg13_lv_pmos[vdss]
  echo "margin_switch{$branch}_out_v = $&m"
  if m lt worst
    let worst = m
  end
end
foreach branch 15 16 17
  let m = abs(@n.xdut.xslice{$branch}.xdrv.xsd.nsg13_lv_pmos[vds]) - @n.xdut.xslice{$branch}.xdrv.xsd.nsg13_lv_pmos[vdss]
  echo "margin_switch{$branch}_dump_v = $&m"
  if m lt worst
    let worst = m
  end
end
if wrong eq 0
  echo "margin_min_v = $&worst"
end

* Mux pass gates of a dumped branch are in triode by design: their drop only, for the record.
let drop = abs(@n.xdut.xslice17.xmux.xdn.nsg13_lv_nmos[vds])
echo "drop_mux17_dump_gate_v = $&drop"
.endc
.end
