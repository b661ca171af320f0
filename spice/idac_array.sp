* idac_array: eighteen units and the binary split section
.subckt idac_array C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 CB0 CB1 CB2 CB3 DUMP VBP VBC VDD VSS
XU0 C0 VBP VBC VDD idac_unit
XU1 C1 VBP VBC VDD idac_unit
XU2 C2 VBP VBC VDD idac_unit
XU3 C3 VBP VBC VDD idac_unit
XU4 C4 VBP VBC VDD idac_unit
XU5 C5 VBP VBC VDD idac_unit
XU6 C6 VBP VBC VDD idac_unit
XU7 C7 VBP VBC VDD idac_unit
XU8 C8 VBP VBC VDD idac_unit
XU9 C9 VBP VBC VDD idac_unit
XU10 C10 VBP VBC VDD idac_unit
XU11 C11 VBP VBC VDD idac_unit
XU12 C12 VBP VBC VDD idac_unit
XU13 C13 VBP VBC VDD idac_unit
XU14 C14 VBP VBC VDD idac_unit
XU15 C15 VBP VBC VDD idac_unit
XU16 C16 VBP VBC VDD idac_unit
XU17 C17 VBP VBC VDD idac_unit
XSPLIT CB3 CB2 CB1 CB0 DUMP VBP VBC VDD VSS idac_split

.ends
