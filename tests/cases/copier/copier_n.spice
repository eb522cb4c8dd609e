** stand-in for the xschem netlist of copier_n: regulated NMOS copier, copy units of four segments, PMOS-pair amplifier
.subckt copier_n VDD VSS IIN IOUT BIAS C1 C2 C3 C4 C5 C6 C7
* reference and IX, two copy units each
XMref1s1 IIN g Mref1_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMref1s2 Mref1_1 g Mref1_2 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMref1s3 Mref1_2 g Mref1_3 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMref1s4 Mref1_3 g VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMref2s1 IIN g Mref2_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMref2s2 Mref2_1 g Mref2_2 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMref2s3 Mref2_2 g Mref2_3 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMref2s4 Mref2_3 g VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMix1s1 IOUT g Mix1_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMix1s2 Mix1_1 g Mix1_2 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMix1s3 Mix1_2 g Mix1_3 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMix1s4 Mix1_3 g VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMix2s1 IOUT g Mix2_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMix2s2 Mix2_1 g Mix2_2 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMix2s3 Mix2_2 g Mix2_3 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMix2s4 Mix2_3 g VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
* comparator copies behind the series resistor
XRgc g gc VSS rppd w=0.5e-6 l=5e-6 b=0 m=1
XMc1s1 C1 gc Mc1_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc1s2 Mc1_1 gc Mc1_2 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc1s3 Mc1_2 gc Mc1_3 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc1s4 Mc1_3 gc VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc2s1 C2 gc Mc2_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc2s2 Mc2_1 gc Mc2_2 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc2s3 Mc2_2 gc Mc2_3 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc2s4 Mc2_3 gc VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc3s1 C3 gc Mc3_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc3s2 Mc3_1 gc Mc3_2 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc3s3 Mc3_2 gc Mc3_3 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc3s4 Mc3_3 gc VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc4s1 C4 gc Mc4_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc4s2 Mc4_1 gc Mc4_2 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc4s3 Mc4_2 gc Mc4_3 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc4s4 Mc4_3 gc VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc5s1 C5 gc Mc5_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc5s2 Mc5_1 gc Mc5_2 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc5s3 Mc5_2 gc Mc5_3 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc5s4 Mc5_3 gc VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc6s1 C6 gc Mc6_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc6s2 Mc6_1 gc Mc6_2 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc6s3 Mc6_2 gc Mc6_3 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc6s4 Mc6_3 gc VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc7s1 C7 gc Mc7_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc7s2 Mc7_1 gc Mc7_2 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc7s3 Mc7_2 gc Mc7_3 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
XMc7s4 Mc7_3 gc VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1
* keep-alive into X and its removal from IX, 8 scaler units each
XMka IIN BIAS VDD VDD sg13_lv_pmos w=1u l=7u ng=1 m=8
XMkr IOUT BIAS VDD VDD sg13_lv_pmos w=1u l=7u ng=1 m=8
* set point from IOUT
XRsp IOUT sp VSS rppd w=0.5e-6 l=40e-6 b=0 m=1
XCsp sp VSS cap_cmim w=10e-6 l=10e-6 m=1
* amplifier, X against the set point
XMsense na IIN tail VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMset g sp tail VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMtail tail BIAS VDD VDD sg13_lv_pmos w=1u l=7u ng=1 m=32
XMla na na VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMlb g na VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
* zero at X
XRz IIN xz VSS rppd w=0.5e-6 l=150e-6 b=0 m=1
XCz xz VSS cap_cmim w=50e-6 l=50e-6 m=1
.nodeset v(g)=0.6 v(gc)=0.6 v(IIN)=0.6 v(sp)=0.6 v(xz)=0.6 v(tail)=1.0 v(na)=0.4
.ends
