* idac_core: bias, array, drivers and test mux
.subckt idac_core VDD VDDD VSS IREF OUT DUMP TEST CLK U17 U16 U15 U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1 U0 B3 B2 B1 B0 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
* The cascode gates sit at the IREF pin, VBP a level shift above it.
XBIAS IREF VBP VDD VSS idac_bias
XARRAY C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 CB0 CB1 CB2 CB3 DUMP VBP IREF VDD VSS idac_array

* switch drivers, units then binary bits; switch widths scale with the branch current
XDRV0 C0 CLK U0 DMP0 OUT VDDD VSS idac_driver
XDRV1 C1 CLK U1 DMP1 OUT VDDD VSS idac_driver
XDRV2 C2 CLK U2 DMP2 OUT VDDD VSS idac_driver
XDRV3 C3 CLK U3 DMP3 OUT VDDD VSS idac_driver
XDRV4 C4 CLK U4 DMP4 OUT VDDD VSS idac_driver
XDRV5 C5 CLK U5 DMP5 OUT VDDD VSS idac_driver
XDRV6 C6 CLK U6 DMP6 OUT VDDD VSS idac_driver
XDRV7 C7 CLK U7 DMP7 OUT VDDD VSS idac_driver
XDRV8 C8 CLK U8 DMP8 OUT VDDD VSS idac_driver
XDRV9 C9 CLK U9 DMP9 OUT VDDD VSS idac_driver
XDRV10 C10 CLK U10 DMP10 OUT VDDD VSS idac_driver
XDRV11 C11 CLK U11 DMP11 OUT VDDD VSS idac_driver
XDRV12 C12 CLK U12 DMP12 OUT VDDD VSS idac_driver
XDRV13 C13 CLK U13 DMP13 OUT VDDD VSS idac_driver
XDRV14 C14 CLK U14 DMP14 OUT VDDD VSS idac_driver
XDRV15 C15 CLK U15 DMP15 OUT VDDD VSS idac_driver
XDRV16 C16 CLK U16 DMP16 OUT VDDD VSS idac_driver
XDRV17 C17 CLK U17 DMP17 OUT VDDD VSS idac_driver
XDRV18 CB0 CLK B0 DMP18 OUT VDDD VSS idac_driver sw=0.5u
XDRV19 CB1 CLK B1 DMP19 OUT VDDD VSS idac_driver sw=1u
XDRV20 CB2 CLK B2 DMP20 OUT VDDD VSS idac_driver sw=2u
XDRV21 CB3 CLK B3 DMP21 OUT VDDD VSS idac_driver sw=4u

* test mux, branch 18 is binary bit 0
XMUX0 DMP0 DUMP TEST T0 VDDD VSS idac_tgmux
XMUX1 DMP1 DUMP TEST T1 VDDD VSS idac_tgmux
XMUX2 DMP2 DUMP TEST T2 VDDD VSS idac_tgmux
XMUX3 DMP3 DUMP TEST T3 VDDD VSS idac_tgmux
XMUX4 DMP4 DUMP TEST T4 VDDD VSS idac_tgmux
XMUX5 DMP5 DUMP TEST T5 VDDD VSS idac_tgmux
XMUX6 DMP6 DUMP TEST T6 VDDD VSS idac_tgmux
XMUX7 DMP7 DUMP TEST T7 VDDD VSS idac_tgmux
XMUX8 DMP8 DUMP TEST T8 VDDD VSS idac_tgmux
XMUX9 DMP9 DUMP TEST T9 VDDD VSS idac_tgmux
XMUX10 DMP10 DUMP TEST T10 VDDD VSS idac_tgmux
XMUX11 DMP11 DUMP TEST T11 VDDD VSS idac_tgmux
XMUX12 DMP12 DUMP TEST T12 VDDD VSS idac_tgmux
XMUX13 DMP13 DUMP TEST T13 VDDD VSS idac_tgmux
XMUX14 DMP14 DUMP TEST T14 VDDD VSS idac_tgmux
XMUX15 DMP15 DUMP TEST T15 VDDD VSS idac_tgmux
XMUX16 DMP16 DUMP TEST T16 VDDD VSS idac_tgmux
XMUX17 DMP17 DUMP TEST T17 VDDD VSS idac_tgmux
XMUX18 DMP18 DUMP TEST T18 VDDD VSS idac_tgmux
XMUX19 DMP19 DUMP TEST T19 VDDD VSS idac_tgmux
XMUX20 DMP20 DUMP TEST T20 VDDD VSS idac_tgmux
XMUX21 DMP21 DUMP TEST T21 VDDD VSS idac_tgmux

* routing estimates
CWOUT OUT VSS 40f
CWTEST TEST VSS 40f
CWDUMP DUMP VSS 40f
CWCLK CLK VSS 30f
.ends
