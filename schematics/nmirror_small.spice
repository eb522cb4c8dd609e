* nmirror_small: regulated NMOS cascode mirror, 1:1:1, 2/6 um mirror devices

.subckt nmirror_small IN OUT1 OUT2 VDD VSS
* mirror devices
XM0 X0 IN VSS VSS sg13_lv_nmos w=2u l=6u
XM1 X1 IN VSS VSS sg13_lv_nmos w=2u l=6u
XM2 X2 IN VSS VSS sg13_lv_nmos w=2u l=6u

* bias tap, a quarter of the reference
XT VB IN VSS VSS sg13_lv_nmos w=0.5u l=6u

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
