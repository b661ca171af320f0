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
* unit cascodes: gate at VBC, source at the unit's S node
XRC0 0 xdut.vbc SU0 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC1 0 xdut.vbc SU1 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC2 0 xdut.vbc SU2 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC3 0 xdut.vbc SU3 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC4 0 xdut.vbc SU4 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC5 0 xdut.vbc SU5 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC6 0 xdut.vbc SU6 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC7 0 xdut.vbc SU7 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC8 0 xdut.vbc SU8 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC9 0 xdut.vbc SU9 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC10 0 xdut.vbc SU10 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC11 0 xdut.vbc SU11 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC12 0 xdut.vbc SU12 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC13 0 xdut.vbc SU13 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC14 0 xdut.vbc SU14 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC15 0 xdut.vbc SU15 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC16 0 xdut.vbc SU16 VDD sg13_lv_pmos w=10u l=0.4u ng=2
XRC17 0 xdut.vbc SU17 VDD sg13_lv_pmos w=10u l=0.4u ng=2
* split cascode and the dump holder
XRSC 0 xdut.vbc SS VDD sg13_lv_pmos w=6u l=5u ng=1
XRLD DUMP 0 SD VDD sg13_lv_pmos w=64u l=0.3u ng=16

* The extracted slices renumber their devices too, so each conducting switch has a replica at
* its gate, source and drain voltages, with the width of its slice; their margins agreed with
* the schematic switches' own within 1 uV at tt, slow and fast.
* switch sources and drains, copied to the top level
BSC0 SC0 0 V = v(xdut.c0)
BSC1 SC1 0 V = v(xdut.c1)
BSC2 SC2 0 V = v(xdut.c2)
BSC3 SC3 0 V = v(xdut.c3)
BSC4 SC4 0 V = v(xdut.c4)
BSC5 SC5 0 V = v(xdut.c5)
BSC6 SC6 0 V = v(xdut.c6)
BSC7 SC7 0 V = v(xdut.c7)
BSC8 SC8 0 V = v(xdut.c8)
BSC9 SC9 0 V = v(xdut.c9)
BSC10 SC10 0 V = v(xdut.c10)
BSC11 SC11 0 V = v(xdut.c11)
BSC12 SC12 0 V = v(xdut.c12)
BSC13 SC13 0 V = v(xdut.c13)
BSC14 SC14 0 V = v(xdut.c14)
BSC18 SC18 0 V = v(xdut.cb0)
BSC19 SC19 0 V = v(xdut.cb1)
BSC20 SC20 0 V = v(xdut.cb2)
BSC21 SC21 0 V = v(xdut.cb3)
BSC15 SC15 0 V = v(xdut.c15)
BSC16 SC16 0 V = v(xdut.c16)
BSC17 SC17 0 V = v(xdut.c17)
BOUT OUTC 0 V = v(out)
BDMP15 DMPC15 0 V = v(xdut.dmp15)
BDMP16 DMPC16 0 V = v(xdut.dmp16)
BDMP17 DMPC17 0 V = v(xdut.dmp17)
* OUT switches of units 0 to 14 and the bits, dump switches of units 15 to 17
XRSO0 OUTC xdut.xslice0.xdrv_gon SC0 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO1 OUTC xdut.xslice1.xdrv_gon SC1 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO2 OUTC xdut.xslice2.xdrv_gon SC2 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO3 OUTC xdut.xslice3.xdrv_gon SC3 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO4 OUTC xdut.xslice4.xdrv_gon SC4 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO5 OUTC xdut.xslice5.xdrv_gon SC5 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO6 OUTC xdut.xslice6.xdrv_gon SC6 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO7 OUTC xdut.xslice7.xdrv_gon SC7 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO8 OUTC xdut.xslice8.xdrv_gon SC8 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO9 OUTC xdut.xslice9.xdrv_gon SC9 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO10 OUTC xdut.xslice10.xdrv_gon SC10 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO11 OUTC xdut.xslice11.xdrv_gon SC11 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO12 OUTC xdut.xslice12.xdrv_gon SC12 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO13 OUTC xdut.xslice13.xdrv_gon SC13 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO14 OUTC xdut.xslice14.xdrv_gon SC14 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSO18 OUTC xdut.xslice18.xdrv_gon SC18 VDDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XRSO19 OUTC xdut.xslice19.xdrv_gon SC19 VDDD sg13_lv_pmos w=1u l=0.3u ng=1
XRSO20 OUTC xdut.xslice20.xdrv_gon SC20 VDDD sg13_lv_pmos w=2u l=0.3u ng=1
XRSO21 OUTC xdut.xslice21.xdrv_gon SC21 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSD15 DMPC15 xdut.xslice15.xdrv_gdm SC15 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSD16 DMPC16 xdut.xslice16.xdrv_gdm SC16 VDDD sg13_lv_pmos w=4u l=0.3u ng=1
XRSD17 DMPC17 xdut.xslice17.xdrv_gdm SC17 VDDD sg13_lv_pmos w=4u l=0.3u ng=1

.control
set num_threads=1
tran 1n 1u
let last = length(time) - 1
let vdd = v(vdd)[last]
let vddd = v(vddd)[last]

* every switch in the state of code 255, or no margin figure
let wrong = 0
foreach branch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 18 19 20 21
  let gate = v(xdut.xslice{$branch}.xdrv_gon)[last]
  if gate gt 0.3 * vddd
    let wrong = wrong + 1
  end
end
foreach branch 15 16 17
  let gate = v(xdut.xslice{$branch}.xdrv_gon)[last]
  if gate lt 0.7 * vddd
    let wrong = wrong + 1
  end
end
echo "switches_wrong = $&wrong"

let iref_pin = v(iref)[last]
let vbc = v(xdut.vbc)[last]
let vbp = v(xdut.vbp)[last]
echo "iref_pin_v = $&iref_pin"
echo "vbc_v = $&vbc"
echo "vbp_v = $&vbp"
let worst = 1

* bias; MB1 is the upper half of a series pair and runs in triode by design
foreach device xmr xmrc xmb2 xmgc xmt xmpa xmpb
  let m = abs(@n.xdut.xbias.{$device}.nsg13_lv_pmos[vds]) - @n.xdut.xbias.{$device}.nsg13_lv_pmos[vdss]
  echo "margin_bias_{$device}_v = $&m"
  if m lt worst
    let worst = m
  end
end
foreach device xmcg xmn2
  let m = @n.xdut.xbias.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xbias.{$device}.nsg13_lv_nmos[vdss]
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
  let m = v(sc{$branch})[last] - v(outc)[last] - @n.xrso{$branch}.nsg13_lv_pmos[vdss]
  echo "margin_switch{$branch}_out_v = $&m"
  if m lt worst
    let worst = m
  end
end
foreach branch 15 16 17
  let m = v(sc{$branch})[last] - v(dmpc{$branch})[last] - @n.xrsd{$branch}.nsg13_lv_pmos[vdss]
  echo "margin_switch{$branch}_dump_v = $&m"
  if m lt worst
    let worst = m
  end
end
if wrong eq 0
  echo "margin_min_v = $&worst"
end

* Mux pass gates of a dumped branch are in triode by design: their drop only, for the record.
let drop = abs(v(xdut.dmp17)[last] - v(dump)[last])
echo "drop_mux17_dump_gate_v = $&drop"
.endc
.end
