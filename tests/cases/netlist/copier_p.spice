** hand-written fixture of the netlist check
.subckt copier_p VDD VSS IIN IOUT BIAS C1 C2 C3 C4 C5 C6 C7
XMref_s1 IIN G Mref_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=2
XMref_s2 Mref_1 G VDD VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=2
XMix_s1 IOUT G Mix_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=2
XMix_s2 Mix_1 G VDD VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=2
XMc1_s1 C1 GC Mc1_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc1_s2 Mc1_1 GC VDD VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc2_s1 C2 GC Mc2_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc2_s2 Mc2_1 GC VDD VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc3_s1 C3 GC Mc3_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc3_s2 Mc3_1 GC VDD VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc4_s1 C4 GC Mc4_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc4_s2 Mc4_1 GC VDD VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc5_s1 C5 GC Mc5_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc5_s2 Mc5_1 GC VDD VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc6_s1 C6 GC Mc6_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc6_s2 Mc6_1 GC VDD VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc7_s1 C7 GC Mc7_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc7_s2 Mc7_1 GC VDD VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMpd G NB VSS VSS sg13_lv_nmos w=6u l=4u ng=1 m=1
XMpbs PB BIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=2
XRs G GC VSS rppd w=0.5e-6 l=6e-6 m=1 b=0
XCsp SP VSS cap_cmim w=15e-6 l=15e-6 m=1
.ends
