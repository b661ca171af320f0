* bench fixture: supplies, reference, holds and the row load

.subckt idac_supplies VDD VDDD VSS IREF DUMP TEST
VA VDD VSS {vdd}
VD VDDD VSS {vddd}
* 4 uA bench reference, 1 GOhm output resistance, no pull below VSS
BI IREF VSS I = 4u * min(1, max(v(IREF, VSS), 0) / 0.05)
RI IREF VSS 1G
* DUMP and TEST holders, 10 Ohm source resistance
VHD HD VSS {vhold}
RHD HD DUMP 10
VHT HT VSS {vhold}
RHT HT TEST 10
.ends

* row input stage: 2.5 kOhm rppd with 1 pF cmim; VR reads the resistor's current
.subckt idac_row_load OUT VSS
VR OUT RT 0
XR RT VSS VSS rppd w=1u l=9.46u b=0
XC OUT VSS cap_cmim w=25.8u l=25.8u
.ends
