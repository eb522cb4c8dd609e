* pmirror: regulated PMOS cascode mirror, 1:1:1, 10/10 um mirror devices

.subckt pmirror IN OUT1 OUT2 VDD VSS
* mirror devices
XM0 X0 IN VDD VDD sg13_lv_pmos w=10u l=10u
XM1 X1 IN VDD VDD sg13_lv_pmos w=10u l=10u
XM2 X2 IN VDD VDD sg13_lv_pmos w=10u l=10u

* bias tap, a quarter of the reference
XT VB IN VDD VDD sg13_lv_pmos w=2.5u l=10u

* cascodes
XC0 IN A0 X0 VDD sg13_lv_pmos w=16u l=1u
XC1 OUT1 A1 X1 VDD sg13_lv_pmos w=16u l=1u
XC2 OUT2 A2 X2 VDD sg13_lv_pmos w=16u l=1u

* regulation amplifiers and their loads
XA0 A0 X0 VDD VDD sg13_lv_pmos w=2u l=2u
XA1 A1 X1 VDD VDD sg13_lv_pmos w=2u l=2u
XA2 A2 X2 VDD VDD sg13_lv_pmos w=2u l=2u
XN0 A0 VB VSS VSS sg13_lv_nmos w=1u l=4u
XN1 A1 VB VSS VSS sg13_lv_nmos w=1u l=4u
XN2 A2 VB VSS VSS sg13_lv_nmos w=1u l=4u
XB VB VB VSS VSS sg13_lv_nmos w=1u l=4u
.ends
