* pmirror_long: regulated PMOS cascode mirror, 1:3:3:2, 6.53/12.09 um mirror fingers in two segments

.subckt pmirror_long IN OUT1 OUT2 OUT3 VDD VSS
* mirror devices, one finger for each unit of ratio, each finger two 6.045 um segments
XM0A X0 IN M0 VDD sg13_lv_pmos w=6.53u l=6.045u
XM0B M0 IN VDD VDD sg13_lv_pmos w=6.53u l=6.045u
XM1A X1 IN M1A VDD sg13_lv_pmos w=6.53u l=6.045u
XM1B M1A IN VDD VDD sg13_lv_pmos w=6.53u l=6.045u
XM1C X1 IN M1C VDD sg13_lv_pmos w=6.53u l=6.045u
XM1D M1C IN VDD VDD sg13_lv_pmos w=6.53u l=6.045u
XM1E X1 IN M1E VDD sg13_lv_pmos w=6.53u l=6.045u
XM1F M1E IN VDD VDD sg13_lv_pmos w=6.53u l=6.045u
XM2A X2 IN M2A VDD sg13_lv_pmos w=6.53u l=6.045u
XM2B M2A IN VDD VDD sg13_lv_pmos w=6.53u l=6.045u
XM2C X2 IN M2C VDD sg13_lv_pmos w=6.53u l=6.045u
XM2D M2C IN VDD VDD sg13_lv_pmos w=6.53u l=6.045u
XM2E X2 IN M2E VDD sg13_lv_pmos w=6.53u l=6.045u
XM2F M2E IN VDD VDD sg13_lv_pmos w=6.53u l=6.045u
XM3A X3 IN M3A VDD sg13_lv_pmos w=6.53u l=6.045u
XM3B M3A IN VDD VDD sg13_lv_pmos w=6.53u l=6.045u
XM3C X3 IN M3C VDD sg13_lv_pmos w=6.53u l=6.045u
XM3D M3C IN VDD VDD sg13_lv_pmos w=6.53u l=6.045u

* bias tap, two segments
XTA VB IN T VDD sg13_lv_pmos w=1.585u l=6.045u
XTB T IN VDD VDD sg13_lv_pmos w=1.585u l=6.045u

* cascodes, two fingers for each unit of ratio
XC0 IN A0 X0 VDD sg13_lv_pmos w=7.38u l=1.375u
XC1 OUT1 A1 X1 VDD sg13_lv_pmos w=22.14u l=1.375u
XC2 OUT2 A2 X2 VDD sg13_lv_pmos w=22.14u l=1.375u
XC3 OUT3 A3 X3 VDD sg13_lv_pmos w=14.76u l=1.375u

* regulation amplifiers and their loads
XA0 A0 X0 VDD VDD sg13_lv_pmos w=1.63u l=2.165u
XA1 A1 X1 VDD VDD sg13_lv_pmos w=1.63u l=2.165u
XA2 A2 X2 VDD VDD sg13_lv_pmos w=1.63u l=2.165u
XA3 A3 X3 VDD VDD sg13_lv_pmos w=1.63u l=2.165u
XN0 A0 VB VSS VSS sg13_lv_nmos w=0.595u l=1.465u
XN1 A1 VB VSS VSS sg13_lv_nmos w=0.595u l=1.465u
XN2 A2 VB VSS VSS sg13_lv_nmos w=0.595u l=1.465u
XN3 A3 VB VSS VSS sg13_lv_nmos w=0.595u l=1.465u
XB VB VB VSS VSS sg13_lv_nmos w=0.595u l=1.465u
.ends
