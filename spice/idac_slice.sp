* idac_slice: one branch's switch driver and test-mux channel
.subckt idac_slice C CLK D T DMP OUT DUMP TEST VDDD VSS sw=4u
XDRV C CLK D DMP OUT VDDD VSS idac_driver sw={sw}
XMUX DMP DUMP TEST T VDDD VSS idac_tgmux
.ends
