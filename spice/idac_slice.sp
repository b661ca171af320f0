* idac_slice: one branch's switch driver and test-mux channel, one cell a switch width
.subckt idac_slice C CLK D T DMP OUT DUMP TEST VDDD VSS
XDRV C CLK D DMP OUT VDDD VSS idac_driver sw=4u
XMUX DMP DUMP TEST T VDDD VSS idac_tgmux
.ends

* binary bits 0 to 2; bit 3 takes idac_slice
.subckt idac_slice_bit0 C CLK D T DMP OUT DUMP TEST VDDD VSS
XDRV C CLK D DMP OUT VDDD VSS idac_driver sw=0.5u
XMUX DMP DUMP TEST T VDDD VSS idac_tgmux
.ends

.subckt idac_slice_bit1 C CLK D T DMP OUT DUMP TEST VDDD VSS
XDRV C CLK D DMP OUT VDDD VSS idac_driver sw=1u
XMUX DMP DUMP TEST T VDDD VSS idac_tgmux
.ends

.subckt idac_slice_bit2 C CLK D T DMP OUT DUMP TEST VDDD VSS
XDRV C CLK D DMP OUT VDDD VSS idac_driver sw=2u
XMUX DMP DUMP TEST T VDDD VSS idac_tgmux
.ends
