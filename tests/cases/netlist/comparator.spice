.subckt comparator VDD VDDC VSS VSSL GC GL SP NB N T TB  k=1
*.PININFO VDD:B VDDC:B VSS:B VSSL:B GC:B GL:B SP:B NB:B N:B T:B TB:B
XMc_s1 N GC Mc_1 VDDC sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMc_s2 Mc_1 GC VDDC VDDC sg13_lv_pmos w=2.5u l=6u ng=1 m=1
XMl N GL VSSL VSS sg13_lv_nmos w=1u l=8u ng=1 m='2*k+4'
XM1 D1 N TAIL VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XM2 D2 SP TAIL VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMt TAIL NB VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=2
XMb1 D1 NB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XMb2 D2 NB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XP1 D1 D1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XP2 D2 D2 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XP1m N3 D1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XN3 N3 N3 VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 m=1
XP2o OUT D2 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XN3o OUT N3 VSS VSS sg13_lv_nmos w=0.9u l=0.5u ng=1 m=1
XP2d OUTD D2 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XN3d OUTD N3 VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 m=1
XP1x OUT2 D1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XMx OUT2 OUTD VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 m=1
XMcl VDD OUT N VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XMco VSS OUT VSS VSS sg13_lv_nmos w=3u l=1.5u ng=1 m=1
XI1p A OUT2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XI1n A OUT2 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XI2p T A VDD VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 m=1
XI2n T A VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
XI3p TB T VDD VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 m=1
XI3n TB T VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
.ends
