v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 0 {name=p3 lab=IIN}
C {iopin.sym} -200 90 0 0 {name=p4 lab=IOUT}
C {iopin.sym} -200 120 0 0 {name=p5 lab=BIAS}
C {iopin.sym} -200 150 0 0 {name=p6 lab=C1}
C {iopin.sym} -200 180 0 0 {name=p7 lab=C2}
C {iopin.sym} -200 210 0 0 {name=p8 lab=C3}
C {iopin.sym} -200 240 0 0 {name=p9 lab=C4}
C {iopin.sym} -200 270 0 0 {name=p10 lab=C5}
C {iopin.sym} -200 300 0 0 {name=p11 lab=C6}
C {iopin.sym} -200 330 0 0 {name=p12 lab=C7}
T {COPY LINE} 0 -80 0 0 0.4 0.4 {}
T {SENSE AND KEEP-ALIVE} 300 -80 0 0 0.4 0.4 {}
T {OUTPUT STAGE} 600 -80 0 0 0.4 0.4 {}
T {BIASES FROM IREF} 900 -80 0 0 0.4 0.4 {}
T {SET POINT LOOP} 1200 -80 0 0 0.4 0.4 {}
T {CATCH ON X} 1500 -80 0 0 0.4 0.4 {}
T {SET POINT FROM IOUT} 1800 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref_s1 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l26 lab=IIN}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=Mref_1}
C {lab_pin.sym} -20 0 0 0 {name=l28 lab=G}
C {lab_pin.sym} 20 0 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Mref_s2 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l31 lab=Mref_1}
C {lab_pin.sym} 20 150 0 1 {name=l32 lab=Mref_2}
C {lab_pin.sym} -20 120 0 0 {name=l33 lab=G}
C {lab_pin.sym} 20 120 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Mref_s3 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l36 lab=Mref_2}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l38 lab=G}
C {lab_pin.sym} 20 240 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=Mix_s1 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l41 lab=IOUT}
C {lab_pin.sym} 20 390 0 1 {name=l42 lab=Mix_1}
C {lab_pin.sym} -20 360 0 0 {name=l43 lab=G}
C {lab_pin.sym} 20 360 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mix_s2 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l46 lab=Mix_1}
C {lab_pin.sym} 20 510 0 1 {name=l47 lab=Mix_2}
C {lab_pin.sym} -20 480 0 0 {name=l48 lab=G}
C {lab_pin.sym} 20 480 0 1 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mix_s3 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=Mix_2}
C {lab_pin.sym} 20 630 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=G}
C {lab_pin.sym} 20 600 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Mc1_s1 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l56 lab=C1}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=Mc1_1}
C {lab_pin.sym} -20 720 0 0 {name=l58 lab=GC}
C {lab_pin.sym} 20 720 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=Mc1_s2 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l61 lab=Mc1_1}
C {lab_pin.sym} 20 870 0 1 {name=l62 lab=Mc1_2}
C {lab_pin.sym} -20 840 0 0 {name=l63 lab=GC}
C {lab_pin.sym} 20 840 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=Mc1_s3 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l66 lab=Mc1_2}
C {lab_pin.sym} 20 990 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} -20 960 0 0 {name=l68 lab=GC}
C {lab_pin.sym} 20 960 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=Mc2_s1 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l71 lab=C2}
C {lab_pin.sym} 20 1110 0 1 {name=l72 lab=Mc2_1}
C {lab_pin.sym} -20 1080 0 0 {name=l73 lab=GC}
C {lab_pin.sym} 20 1080 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mc2_s2 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l76 lab=Mc2_1}
C {lab_pin.sym} 20 1230 0 1 {name=l77 lab=Mc2_2}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=GC}
C {lab_pin.sym} 20 1200 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=Mc2_s3 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l81 lab=Mc2_2}
C {lab_pin.sym} 20 1350 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} -20 1320 0 0 {name=l83 lab=GC}
C {lab_pin.sym} 20 1320 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=Mc3_s1 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l86 lab=C3}
C {lab_pin.sym} 20 1470 0 1 {name=l87 lab=Mc3_1}
C {lab_pin.sym} -20 1440 0 0 {name=l88 lab=GC}
C {lab_pin.sym} 20 1440 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Mc3_s2 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l91 lab=Mc3_1}
C {lab_pin.sym} 20 1590 0 1 {name=l92 lab=Mc3_2}
C {lab_pin.sym} -20 1560 0 0 {name=l93 lab=GC}
C {lab_pin.sym} 20 1560 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=Mc3_s3 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l96 lab=Mc3_2}
C {lab_pin.sym} 20 1710 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} -20 1680 0 0 {name=l98 lab=GC}
C {lab_pin.sym} 20 1680 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mc4_s1 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l101 lab=C4}
C {lab_pin.sym} 20 1830 0 1 {name=l102 lab=Mc4_1}
C {lab_pin.sym} -20 1800 0 0 {name=l103 lab=GC}
C {lab_pin.sym} 20 1800 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=Mc4_s2 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l106 lab=Mc4_1}
C {lab_pin.sym} 20 1950 0 1 {name=l107 lab=Mc4_2}
C {lab_pin.sym} -20 1920 0 0 {name=l108 lab=GC}
C {lab_pin.sym} 20 1920 0 1 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=Mc4_s3 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l111 lab=Mc4_2}
C {lab_pin.sym} 20 2070 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} -20 2040 0 0 {name=l113 lab=GC}
C {lab_pin.sym} 20 2040 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=Mc5_s1 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l116 lab=C5}
C {lab_pin.sym} 20 2190 0 1 {name=l117 lab=Mc5_1}
C {lab_pin.sym} -20 2160 0 0 {name=l118 lab=GC}
C {lab_pin.sym} 20 2160 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=Mc5_s2 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 1 {name=l121 lab=Mc5_1}
C {lab_pin.sym} 20 2310 0 1 {name=l122 lab=Mc5_2}
C {lab_pin.sym} -20 2280 0 0 {name=l123 lab=GC}
C {lab_pin.sym} 20 2280 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Mc5_s3 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l126 lab=Mc5_2}
C {lab_pin.sym} 20 2430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l128 lab=GC}
C {lab_pin.sym} 20 2400 0 1 {name=l129 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2520 0 0 {name=Mc6_s1 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l131 lab=C6}
C {lab_pin.sym} 20 2550 0 1 {name=l132 lab=Mc6_1}
C {lab_pin.sym} -20 2520 0 0 {name=l133 lab=GC}
C {lab_pin.sym} 20 2520 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=Mc6_s2 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l136 lab=Mc6_1}
C {lab_pin.sym} 20 2670 0 1 {name=l137 lab=Mc6_2}
C {lab_pin.sym} -20 2640 0 0 {name=l138 lab=GC}
C {lab_pin.sym} 20 2640 0 1 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2760 0 0 {name=Mc6_s3 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l141 lab=Mc6_2}
C {lab_pin.sym} 20 2790 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} -20 2760 0 0 {name=l143 lab=GC}
C {lab_pin.sym} 20 2760 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=Mc7_s1 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l146 lab=C7}
C {lab_pin.sym} 20 2910 0 1 {name=l147 lab=Mc7_1}
C {lab_pin.sym} -20 2880 0 0 {name=l148 lab=GC}
C {lab_pin.sym} 20 2880 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=Mc7_s2 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l151 lab=Mc7_1}
C {lab_pin.sym} 20 3030 0 1 {name=l152 lab=Mc7_2}
C {lab_pin.sym} -20 3000 0 0 {name=l153 lab=GC}
C {lab_pin.sym} 20 3000 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=Mc7_s3 l="tcleval([format %.6g [expr [kurfold::size copier_n copy l]/[kurfold::size copier_n copy segments].0]]u)" w="tcleval([kurfold::size copier_n copy w]u)" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l156 lab=Mc7_2}
C {lab_pin.sym} 20 3150 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} -20 3120 0 0 {name=l158 lab=GC}
C {lab_pin.sym} 20 3120 0 1 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Msense l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l161 lab=Y}
C {lab_pin.sym} 320 30 0 1 {name=l162 lab=IIN}
C {lab_pin.sym} 280 0 0 0 {name=l163 lab=VB}
C {lab_pin.sym} 320 0 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=Myc l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l166 lab=Y}
C {lab_pin.sym} 320 90 0 1 {name=l167 lab=YD}
C {lab_pin.sym} 280 120 0 0 {name=l168 lab=VCAS}
C {lab_pin.sym} 320 120 0 1 {name=l169 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=My l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l171 lab=YD}
C {lab_pin.sym} 320 210 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 280 240 0 0 {name=l173 lab=Y}
C {lab_pin.sym} 320 240 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=Mkc l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l176 lab=IOUT}
C {lab_pin.sym} 320 330 0 1 {name=l177 lab=KX}
C {lab_pin.sym} 280 360 0 0 {name=l178 lab=VCAS}
C {lab_pin.sym} 320 360 0 1 {name=l179 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=Mka l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 1 {name=l181 lab=KX}
C {lab_pin.sym} 320 450 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 280 480 0 0 {name=l183 lab=Y}
C {lab_pin.sym} 320 480 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=Mym l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l186 lab=P1}
C {lab_pin.sym} 320 570 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l188 lab=Y}
C {lab_pin.sym} 320 600 0 1 {name=l189 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mp1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l191 lab=P1}
C {lab_pin.sym} 620 30 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l193 lab=P1}
C {lab_pin.sym} 620 0 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=Mpu l=1u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l196 lab=G}
C {lab_pin.sym} 620 150 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 580 120 0 0 {name=l198 lab=P1}
C {lab_pin.sym} 620 120 0 1 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=Mpd l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l201 lab=G}
C {lab_pin.sym} 620 210 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 580 240 0 0 {name=l203 lab=NB}
C {lab_pin.sym} 620 240 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mpb l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l206 lab=PB}
C {lab_pin.sym} 920 30 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l208 lab=PB}
C {lab_pin.sym} 920 0 0 1 {name=l209 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=Mpbs_s1 l="tcleval([format %.6g [expr [kurfold::size copier_n unit l]/[kurfold::size copier_n unit segments].0]]u)" w="tcleval([kurfold::size copier_n unit w]u)" ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l211 lab=PB}
C {lab_pin.sym} 920 90 0 1 {name=l212 lab=Mpbs_1}
C {lab_pin.sym} 880 120 0 0 {name=l213 lab=BIAS}
C {lab_pin.sym} 920 120 0 1 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 240 0 0 {name=Mpbs_s2 l="tcleval([format %.6g [expr [kurfold::size copier_n unit l]/[kurfold::size copier_n unit segments].0]]u)" w="tcleval([kurfold::size copier_n unit w]u)" ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l216 lab=Mpbs_1}
C {lab_pin.sym} 920 210 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 880 240 0 0 {name=l218 lab=BIAS}
C {lab_pin.sym} 920 240 0 1 {name=l219 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=Mnb l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l221 lab=NB}
C {lab_pin.sym} 920 390 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 880 360 0 0 {name=l223 lab=PB}
C {lab_pin.sym} 920 360 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=Mnd l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 1 {name=l226 lab=NB}
C {lab_pin.sym} 920 450 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 880 480 0 0 {name=l228 lab=NB}
C {lab_pin.sym} 920 480 0 1 {name=l229 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mcas l=10u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l231 lab=VCAS}
C {lab_pin.sym} 920 570 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l233 lab=VCAS}
C {lab_pin.sym} 920 600 0 1 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=Mcass l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l236 lab=VCAS}
C {lab_pin.sym} 920 750 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 880 720 0 0 {name=l238 lab=PB}
C {lab_pin.sym} 920 720 0 1 {name=l239 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Ma1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l241 lab=A1}
C {lab_pin.sym} 1220 30 0 1 {name=l242 lab=T}
C {lab_pin.sym} 1180 0 0 0 {name=l243 lab=SP}
C {lab_pin.sym} 1220 0 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=Ma2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l246 lab=VB}
C {lab_pin.sym} 1220 150 0 1 {name=l247 lab=T}
C {lab_pin.sym} 1180 120 0 0 {name=l248 lab=IIN}
C {lab_pin.sym} 1220 120 0 1 {name=l249 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=Mat l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l251 lab=T}
C {lab_pin.sym} 1220 270 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 1180 240 0 0 {name=l253 lab=PB}
C {lab_pin.sym} 1220 240 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 360 0 0 {name=Ma3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l256 lab=A1}
C {lab_pin.sym} 1220 330 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 1180 360 0 0 {name=l258 lab=A1}
C {lab_pin.sym} 1220 360 0 1 {name=l259 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=Ma4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 510 0 1 {name=l261 lab=VB}
C {lab_pin.sym} 1220 450 0 1 {name=l262 lab=VDD}
C {lab_pin.sym} 1180 480 0 0 {name=l263 lab=A1}
C {lab_pin.sym} 1220 480 0 1 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mcs l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l266 lab=VC}
C {lab_pin.sym} 1520 30 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l268 lab=PB}
C {lab_pin.sym} 1520 0 0 1 {name=l269 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 0 0 {name=Mcd l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 1 {name=l271 lab=VC}
C {lab_pin.sym} 1520 90 0 1 {name=l272 lab=Q}
C {lab_pin.sym} 1480 120 0 0 {name=l273 lab=VC}
C {lab_pin.sym} 1520 120 0 1 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 240 0 0 {name=Mq l=0.5u w=100u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 210 0 1 {name=l276 lab=VDD}
C {lab_pin.sym} 1520 270 0 1 {name=l277 lab=Q}
C {lab_pin.sym} 1480 240 0 0 {name=l278 lab=VB}
C {lab_pin.sym} 1520 240 0 1 {name=l279 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=Mcatch l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 390 0 1 {name=l281 lab=P2}
C {lab_pin.sym} 1520 330 0 1 {name=l282 lab=IIN}
C {lab_pin.sym} 1480 360 0 0 {name=l283 lab=VC}
C {lab_pin.sym} 1520 360 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=Mp2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 1 {name=l286 lab=P2}
C {lab_pin.sym} 1520 510 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1480 480 0 0 {name=l288 lab=P2}
C {lab_pin.sym} 1520 480 0 1 {name=l289 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=Mp2x l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l291 lab=N2}
C {lab_pin.sym} 1520 630 0 1 {name=l292 lab=VSS}
C {lab_pin.sym} 1480 600 0 0 {name=l293 lab=P2}
C {lab_pin.sym} 1520 600 0 1 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 720 0 0 {name=Mp2y l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l296 lab=IOUT}
C {lab_pin.sym} 1520 750 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 1480 720 0 0 {name=l298 lab=P2}
C {lab_pin.sym} 1520 720 0 1 {name=l299 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 840 0 0 {name=Mn2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l301 lab=N2}
C {lab_pin.sym} 1520 810 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 1480 840 0 0 {name=l303 lab=N2}
C {lab_pin.sym} 1520 840 0 1 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 960 0 0 {name=Mn2x l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 990 0 1 {name=l306 lab=G}
C {lab_pin.sym} 1520 930 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 1480 960 0 0 {name=l308 lab=N2}
C {lab_pin.sym} 1520 960 0 1 {name=l309 lab=VDD}
C {sg13g2_pr/rppd.sym} 100 3240 0 0 {name=Rs w=0.5e-6 l=6e-6 b=0 model=rppd spiceprefix=X m=1 body=VSS}
C {lab_pin.sym} 100 3210 0 0 {name=l311 lab=G}
C {lab_pin.sym} 100 3270 0 0 {name=l312 lab=GC}
C {sg13g2_pr/rhigh.sym} 1900 0 0 0 {name=Rsp w=0.5e-6 l=20e-6 b=0 model=rhigh spiceprefix=X m=1 body=VSS}
C {lab_pin.sym} 1900 -30 0 0 {name=l314 lab=IOUT}
C {lab_pin.sym} 1900 30 0 0 {name=l315 lab=SP}
C {sg13g2_pr/cap_cmim.sym} 1900 120 0 0 {name=Csp w=15e-6 l=15e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1900 90 0 0 {name=l317 lab=SP}
C {lab_pin.sym} 1900 150 0 0 {name=l318 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=Cvb w=25e-6 l=25e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l320 lab=VB}
C {lab_pin.sym} 1300 630 0 0 {name=l321 lab=VDD}
T {Generated by xschem/draw_copier.tcl from its device list; edit the script and run it again} -200 -160 0 0 0.3 0.3 {}
