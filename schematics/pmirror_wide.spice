* pmirror_wide: regulated PMOS cascode mirror, 1:4:3:1, 6.735/9.2 um mirror fingers

.subckt pmirror_wide IN OUT1 OUT2 OUT3 VDD VSS
* mirror devices, two fingers for each unit of ratio
XM0 X0 IN VDD VDD sg13_lv_pmos w=13.47u l=9.2u
XM1 X1 IN VDD VDD sg13_lv_pmos w=53.88u l=9.2u
XM2 X2 IN VDD VDD sg13_lv_pmos w=40.41u l=9.2u
XM3 X3 IN VDD VDD sg13_lv_pmos w=13.47u l=9.2u

* bias tap
XT VB IN VDD VDD sg13_lv_pmos w=2.105u l=9.2u

* cascodes, four fingers for each unit of ratio
XC0 IN A0 X0 VDD sg13_lv_pmos w=14.62u l=0.52u
XC1 OUT1 A1 X1 VDD sg13_lv_pmos w=58.48u l=0.52u
XC2 OUT2 A2 X2 VDD sg13_lv_pmos w=43.86u l=0.52u
XC3 OUT3 A3 X3 VDD sg13_lv_pmos w=14.62u l=0.52u

* regulation amplifiers and their loads
XA0 A0 X0 VDD VDD sg13_lv_pmos w=1.21u l=2.225u
XA1 A1 X1 VDD VDD sg13_lv_pmos w=1.21u l=2.225u
XA2 A2 X2 VDD VDD sg13_lv_pmos w=1.21u l=2.225u
XA3 A3 X3 VDD VDD sg13_lv_pmos w=1.21u l=2.225u
XN0 A0 VB VSS VSS sg13_lv_nmos w=3.7u l=2.455u
XN1 A1 VB VSS VSS sg13_lv_nmos w=3.7u l=2.455u
XN2 A2 VB VSS VSS sg13_lv_nmos w=3.7u l=2.455u
XN3 A3 VB VSS VSS sg13_lv_nmos w=3.7u l=2.455u
XB VB VB VSS VSS sg13_lv_nmos w=3.7u l=2.455u
.ends
