* nmirror_large: regulated NMOS cascode mirror, 1:1:1, 6/16 um mirror devices in two segments

.subckt nmirror_large IN OUT1 OUT2 VDD VSS
* mirror devices, two 8 um segments each
XM0A X0 IN M0 VSS sg13_lv_nmos w=6u l=8u
XM0B M0 IN VSS VSS sg13_lv_nmos w=6u l=8u
XM1A X1 IN M1 VSS sg13_lv_nmos w=6u l=8u
XM1B M1 IN VSS VSS sg13_lv_nmos w=6u l=8u
XM2A X2 IN M2 VSS sg13_lv_nmos w=6u l=8u
XM2B M2 IN VSS VSS sg13_lv_nmos w=6u l=8u

* bias tap, a quarter of the reference
XTA VB IN T VSS sg13_lv_nmos w=1.5u l=8u
XTB T IN VSS VSS sg13_lv_nmos w=1.5u l=8u

* cascodes
XC0 IN A0 X0 VSS sg13_lv_nmos w=8u l=1u
XC1 OUT1 A1 X1 VSS sg13_lv_nmos w=8u l=1u
XC2 OUT2 A2 X2 VSS sg13_lv_nmos w=8u l=1u

* regulation amplifiers and their loads
XA0 A0 X0 VSS VSS sg13_lv_nmos w=1u l=4u
XA1 A1 X1 VSS VSS sg13_lv_nmos w=1u l=4u
XA2 A2 X2 VSS VSS sg13_lv_nmos w=1u l=4u
XP0 A0 VB VDD VDD sg13_lv_pmos w=1u l=4u
XP1 A1 VB VDD VDD sg13_lv_pmos w=1u l=4u
XP2 A2 VB VDD VDD sg13_lv_pmos w=1u l=4u
XB VB VB VDD VDD sg13_lv_pmos w=1u l=4u
.ends
