* selection decoder in d_cosim, with kit buffers on its outputs

.subckt idac_decoder_cosim CLK RST_N CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN
+ LOAD SDI SDO ORDER_OK U17 U16 U15 U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1 U0 B3 B2 B1
+ B0 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 VDDD VSS

* input bridges
adecoder_in [CLK RST_N CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN LOAD SDI]
+ [clk_d rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d test_en_d
+ load_d sdi_d] decoder_in
.model decoder_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Icarus build of the decoder
* ngspice keeps $ROOT below as text and lowers its case, so signoff (or a hand run, in its own copy)
* writes the project's root in its place.
adecoder [clk_d rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ test_en_d load_d sdi_d]
+ [sdo_d order_ok_d u17_d u16_d u15_d u14_d u13_d u12_d u11_d u10_d u9_d u8_d u7_d u6_d u5_d
+ u4_d u3_d u2_d u1_d u0_d b3_d b2_d b1_d b0_d t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d
+ t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] decoder_logic
.model decoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/idac_decoder.vvp"] delay=100p

* output bridges
adecoder_out [sdo_d order_ok_d u17_d u16_d u15_d u14_d u13_d u12_d u11_d u10_d u9_d u8_d u7_d
+ u6_d u5_d u4_d u3_d u2_d u1_d u0_d b3_d b2_d b1_d b0_d t21_d t20_d t19_d t18_d t17_d t16_d
+ t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [sdo_a order_ok_a u17_a u16_a u15_a u14_a u13_a u12_a u11_a u10_a u9_a u8_a u7_a u6_a u5_a
+ u4_a u3_a u2_a u1_a u0_a b3_a b2_a b1_a b0_a t21_a t20_a t19_a t18_a t17_a t16_a t15_a t14_a
+ t13_a t12_a t11_a t10_a t9_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a] decoder_out
.model decoder_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* output buffers
xbuf_sdo SDO sdo_a VDDD VSS sg13g2_buf_1
xbuf_order_ok ORDER_OK order_ok_a VDDD VSS sg13g2_buf_1
xbuf_u17 U17 u17_a VDDD VSS sg13g2_buf_1
xbuf_u16 U16 u16_a VDDD VSS sg13g2_buf_1
xbuf_u15 U15 u15_a VDDD VSS sg13g2_buf_1
xbuf_u14 U14 u14_a VDDD VSS sg13g2_buf_1
xbuf_u13 U13 u13_a VDDD VSS sg13g2_buf_1
xbuf_u12 U12 u12_a VDDD VSS sg13g2_buf_1
xbuf_u11 U11 u11_a VDDD VSS sg13g2_buf_1
xbuf_u10 U10 u10_a VDDD VSS sg13g2_buf_1
xbuf_u9 U9 u9_a VDDD VSS sg13g2_buf_1
xbuf_u8 U8 u8_a VDDD VSS sg13g2_buf_1
xbuf_u7 U7 u7_a VDDD VSS sg13g2_buf_1
xbuf_u6 U6 u6_a VDDD VSS sg13g2_buf_1
xbuf_u5 U5 u5_a VDDD VSS sg13g2_buf_1
xbuf_u4 U4 u4_a VDDD VSS sg13g2_buf_1
xbuf_u3 U3 u3_a VDDD VSS sg13g2_buf_1
xbuf_u2 U2 u2_a VDDD VSS sg13g2_buf_1
xbuf_u1 U1 u1_a VDDD VSS sg13g2_buf_1
xbuf_u0 U0 u0_a VDDD VSS sg13g2_buf_1
xbuf_b3 B3 b3_a VDDD VSS sg13g2_buf_1
xbuf_b2 B2 b2_a VDDD VSS sg13g2_buf_1
xbuf_b1 B1 b1_a VDDD VSS sg13g2_buf_1
xbuf_b0 B0 b0_a VDDD VSS sg13g2_buf_1
xbuf_t21 T21 t21_a VDDD VSS sg13g2_buf_1
xbuf_t20 T20 t20_a VDDD VSS sg13g2_buf_1
xbuf_t19 T19 t19_a VDDD VSS sg13g2_buf_1
xbuf_t18 T18 t18_a VDDD VSS sg13g2_buf_1
xbuf_t17 T17 t17_a VDDD VSS sg13g2_buf_1
xbuf_t16 T16 t16_a VDDD VSS sg13g2_buf_1
xbuf_t15 T15 t15_a VDDD VSS sg13g2_buf_1
xbuf_t14 T14 t14_a VDDD VSS sg13g2_buf_1
xbuf_t13 T13 t13_a VDDD VSS sg13g2_buf_1
xbuf_t12 T12 t12_a VDDD VSS sg13g2_buf_1
xbuf_t11 T11 t11_a VDDD VSS sg13g2_buf_1
xbuf_t10 T10 t10_a VDDD VSS sg13g2_buf_1
xbuf_t9 T9 t9_a VDDD VSS sg13g2_buf_1
xbuf_t8 T8 t8_a VDDD VSS sg13g2_buf_1
xbuf_t7 T7 t7_a VDDD VSS sg13g2_buf_1
xbuf_t6 T6 t6_a VDDD VSS sg13g2_buf_1
xbuf_t5 T5 t5_a VDDD VSS sg13g2_buf_1
xbuf_t4 T4 t4_a VDDD VSS sg13g2_buf_1
xbuf_t3 T3 t3_a VDDD VSS sg13g2_buf_1
xbuf_t2 T2 t2_a VDDD VSS sg13g2_buf_1
xbuf_t1 T1 t1_a VDDD VSS sg13g2_buf_1
xbuf_t0 T0 t0_a VDDD VSS sg13g2_buf_1

.ends idac_decoder_cosim
