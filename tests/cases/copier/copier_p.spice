** stand-in for the xschem netlist of copier_p: regulated PMOS copier with an NMOS-pair amplifier
.subckt copier_p VDD VSS IIN IOUT BIAS C1 C2 C3 C4 C5 C6 C7
* reference and IX, two copy units each
XMref1 IIN g VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1
XMref2 IIN g VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1
XMix1 IOUT g VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1
XMix2 IOUT g VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1
* comparator copies behind the series resistor
XRgc g gc VSS rppd w=0.5e-6 l=5e-6 b=0 m=1
XMc1 C1 gc VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1
XMc2 C2 gc VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1
XMc3 C3 gc VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1
XMc4 C4 gc VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1
XMc5 C5 gc VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1
XMc6 C6 gc VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1
XMc7 C7 gc VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1
* keep-alive into X and its removal from IX, 8 scaler units each
XMka IIN BIAS VSS VSS sg13_lv_nmos w=1u l=7u ng=1 m=8
XMkr IOUT BIAS VSS VSS sg13_lv_nmos w=1u l=7u ng=1 m=8
* set point from IOUT
XRsp IOUT sp VSS rppd w=0.5e-6 l=40e-6 b=0 m=1
XCsp sp VSS cap_cmim w=10e-6 l=10e-6 m=1
* amplifier, X against the set point
XMsense na IIN tail VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMset g sp tail VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMtail tail BIAS VSS VSS sg13_lv_nmos w=1u l=7u ng=1 m=16
XMla na na VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMlb g na VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
* zero at X
XRz IIN xz VSS rppd w=0.5e-6 l=100e-6 b=0 m=1
XCz xz VSS cap_cmim w=30e-6 l=30e-6 m=1
.nodeset v(g)=0.5 v(gc)=0.5 v(IIN)=0.6 v(sp)=0.6 v(xz)=0.6 v(tail)=0.15 v(na)=0.55
.ends
