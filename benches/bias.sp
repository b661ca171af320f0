* idac bias: saturation margin of the bias, unit and split devices at code 255
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/idac_array.sp
.include $ROOT/spice/idac_core.sp

XSUP VDD VDDD 0 IREF DUMP TEST idac_supplies
XDUT VDD VDDD 0 IREF OUT DUMP TEST CLK ULO ULO ULO DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI DHI TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO TLO idac_core
XLOAD OUT 0 idac_row_load

* Hold CLK low, so every driver latch is transparent.
XBCK CLK 0 VDDD 0 sg13g2_buf_4
RDH VDDD DHS 50
XBDH DHI DHS VDDD 0 sg13g2_buf_4
XBLO ULO 0 VDDD 0 sg13g2_buf_1
XBT TLO 0 VDDD 0 sg13g2_buf_1

.control
set num_threads=1
op
echo "vbc_v = $&v(xdut.vbc)"
echo "iref_pin_v = $&v(iref)"
let m = abs(@n.xdut.xbias.xmr1.nsg13_lv_pmos[vds]) - @n.xdut.xbias.xmr1.nsg13_lv_pmos[vdss]
echo "margin_bias_mr1_v = $&m"
let m = abs(@n.xdut.xbias.xmr2.nsg13_lv_pmos[vds]) - @n.xdut.xbias.xmr2.nsg13_lv_pmos[vdss]
echo "margin_bias_mr2_v = $&m"
let m = abs(@n.xdut.xbias.xmr3.nsg13_lv_pmos[vds]) - @n.xdut.xbias.xmr3.nsg13_lv_pmos[vdss]
echo "margin_bias_mr3_v = $&m"
let m = abs(@n.xdut.xbias.xmr4.nsg13_lv_pmos[vds]) - @n.xdut.xbias.xmr4.nsg13_lv_pmos[vdss]
echo "margin_bias_mr4_v = $&m"
let m = abs(@n.xdut.xbias.xmrc.nsg13_lv_pmos[vds]) - @n.xdut.xbias.xmrc.nsg13_lv_pmos[vdss]
echo "margin_bias_mrc_v = $&m"
let m = abs(@n.xdut.xbias.xmf.nsg13_lv_pmos[vds]) - @n.xdut.xbias.xmf.nsg13_lv_pmos[vdss]
echo "margin_bias_mf_v = $&m"
let m = abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[vds]) - @n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss]
echo "margin_bias_mn1_v = $&m"
let m = abs(@n.xdut.xbias.xmn2.nsg13_lv_nmos[vds]) - @n.xdut.xbias.xmn2.nsg13_lv_nmos[vdss]
echo "margin_bias_mn2_v = $&m"
let m = abs(@n.xdut.xbias.xmd.nsg13_lv_pmos[vds]) - @n.xdut.xbias.xmd.nsg13_lv_pmos[vdss]
echo "margin_bias_md_v = $&m"
let m = abs(@n.xdut.xarray.xu0.xmsa.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xu0.xmsa.nsg13_lv_pmos[vdss]
echo "margin_unit0_ms_v = $&m"
let m = abs(@n.xdut.xarray.xu0.xmc.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xu0.xmc.nsg13_lv_pmos[vdss]
echo "margin_unit0_mc_v = $&m"
let m = abs(@n.xdut.xarray.xu17.xmsa.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xu17.xmsa.nsg13_lv_pmos[vdss]
echo "margin_unit17_ms_v = $&m"
let m = abs(@n.xdut.xarray.xu17.xmc.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xu17.xmc.nsg13_lv_pmos[vdss]
echo "margin_unit17_mc_v = $&m"
let m = abs(@n.xdut.xarray.xsplit.xms0a.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xsplit.xms0a.nsg13_lv_pmos[vdss]
echo "margin_split_ms0_v = $&m"
let m = abs(@n.xdut.xarray.xsplit.xmc3.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xsplit.xmc3.nsg13_lv_pmos[vdss]
echo "margin_split_mc3_v = $&m"
let m = abs(@n.xdut.xarray.xsplit.xmc0.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xsplit.xmc0.nsg13_lv_pmos[vdss]
echo "margin_split_mc0_v = $&m"
let m = abs(@n.xdut.xarray.xsplit.xmcd.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xsplit.xmcd.nsg13_lv_pmos[vdss]
echo "margin_split_mcd_v = $&m"
let m = abs(@n.xdut.xarray.xsplit.xmld.nsg13_lv_pmos[vds]) - @n.xdut.xarray.xsplit.xmld.nsg13_lv_pmos[vdss]
echo "margin_split_mld_v = $&m"
let m = abs(@n.xdut.xdrv0.xso.nsg13_lv_pmos[vds]) - @n.xdut.xdrv0.xso.nsg13_lv_pmos[vdss]
echo "margin_switch0_out_v = $&m"
let m = abs(@n.xdut.xdrv17.xsd.nsg13_lv_pmos[vds]) - @n.xdut.xdrv17.xsd.nsg13_lv_pmos[vdss]
echo "margin_switch17_dump_v = $&m"
.endc
.end
