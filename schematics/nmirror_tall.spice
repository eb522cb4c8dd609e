* nmirror_tall: regulated NMOS cascode mirror, 1:3:2:2, 5.2/8 um mirror fingers

.subckt nmirror_tall IN OUT1 OUT2 OUT3 VDD VSS
* mirror devices, two fingers for each unit of ratio
XM0 X0 IN VSS VSS sg13_lv_nmos w=10.4u l=8u
XM1 X1 IN VSS VSS sg13_lv_nmos w=31.2u l=8u
XM2 X2 IN VSS VSS sg13_lv_nmos w=20.8u l=8u
XM3 X3 IN VSS VSS sg13_lv_nmos w=20.8u l=8u

* bias tap
XT VB IN VSS VSS sg13_lv_nmos w=1.3u l=8u

* cascodes, two fingers for each unit of ratio
XC0 IN A0 X0 VSS sg13_lv_nmos w=6u l=0.8u
XC1 OUT1 A1 X1 VSS sg13_lv_nmos w=18u l=0.8u
XC2 OUT2 A2 X2 VSS sg13_lv_nmos w=12u l=0.8u
XC3 OUT3 A3 X3 VSS sg13_lv_nmos w=12u l=0.8u

* regulation amplifiers and their loads
XA0 A0 X0 VSS VSS sg13_lv_nmos w=1u l=2u
XA1 A1 X1 VSS VSS sg13_lv_nmos w=1u l=2u
XA2 A2 X2 VSS VSS sg13_lv_nmos w=1u l=2u
XA3 A3 X3 VSS VSS sg13_lv_nmos w=1u l=2u
XP0 A0 VB VDD VDD sg13_lv_pmos w=1u l=3u
XP1 A1 VB VDD VDD sg13_lv_pmos w=1u l=3u
XP2 A2 VB VDD VDD sg13_lv_pmos w=1u l=3u
XP3 A3 VB VDD VDD sg13_lv_pmos w=1u l=3u
XB VB VB VDD VDD sg13_lv_pmos w=1u l=3u
.ends
