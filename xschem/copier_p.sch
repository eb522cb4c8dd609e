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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mref l="tcleval([format %.6g [expr [kurfold::size copier_p copy l]/[kurfold::size copier_p copy segments].0]]u)" w="tcleval([kurfold::size copier_p copy w]u)" ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l26 lab=IIN}
C {lab_pin.sym} 20 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l28 lab=G}
C {lab_pin.sym} 20 0 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=Mix l="tcleval([format %.6g [expr [kurfold::size copier_p copy l]/[kurfold::size copier_p copy segments].0]]u)" w="tcleval([kurfold::size copier_p copy w]u)" ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l31 lab=IOUT}
C {lab_pin.sym} 20 90 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l33 lab=G}
C {lab_pin.sym} 20 120 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=Mc1 l="tcleval([format %.6g [expr [kurfold::size copier_p copy l]/[kurfold::size copier_p copy segments].0]]u)" w="tcleval([kurfold::size copier_p copy w]u)" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l36 lab=C1}
C {lab_pin.sym} 20 210 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l38 lab=GC}
C {lab_pin.sym} 20 240 0 1 {name=l39 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=Mc2 l="tcleval([format %.6g [expr [kurfold::size copier_p copy l]/[kurfold::size copier_p copy segments].0]]u)" w="tcleval([kurfold::size copier_p copy w]u)" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l41 lab=C2}
C {lab_pin.sym} 20 330 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l43 lab=GC}
C {lab_pin.sym} 20 360 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=Mc3 l="tcleval([format %.6g [expr [kurfold::size copier_p copy l]/[kurfold::size copier_p copy segments].0]]u)" w="tcleval([kurfold::size copier_p copy w]u)" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l46 lab=C3}
C {lab_pin.sym} 20 450 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l48 lab=GC}
C {lab_pin.sym} 20 480 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mc4 l="tcleval([format %.6g [expr [kurfold::size copier_p copy l]/[kurfold::size copier_p copy segments].0]]u)" w="tcleval([kurfold::size copier_p copy w]u)" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=C4}
C {lab_pin.sym} 20 570 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=GC}
C {lab_pin.sym} 20 600 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=Mc5 l="tcleval([format %.6g [expr [kurfold::size copier_p copy l]/[kurfold::size copier_p copy segments].0]]u)" w="tcleval([kurfold::size copier_p copy w]u)" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l56 lab=C5}
C {lab_pin.sym} 20 690 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l58 lab=GC}
C {lab_pin.sym} 20 720 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=Mc6 l="tcleval([format %.6g [expr [kurfold::size copier_p copy l]/[kurfold::size copier_p copy segments].0]]u)" w="tcleval([kurfold::size copier_p copy w]u)" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=C6}
C {lab_pin.sym} 20 810 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l63 lab=GC}
C {lab_pin.sym} 20 840 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=Mc7 l="tcleval([format %.6g [expr [kurfold::size copier_p copy l]/[kurfold::size copier_p copy segments].0]]u)" w="tcleval([kurfold::size copier_p copy w]u)" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l66 lab=C7}
C {lab_pin.sym} 20 930 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l68 lab=GC}
C {lab_pin.sym} 20 960 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Msense l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l71 lab=Y}
C {lab_pin.sym} 320 -30 0 1 {name=l72 lab=IIN}
C {lab_pin.sym} 280 0 0 0 {name=l73 lab=VB}
C {lab_pin.sym} 320 0 0 1 {name=l74 lab=IIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=Myc l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l76 lab=Y}
C {lab_pin.sym} 320 150 0 1 {name=l77 lab=YD}
C {lab_pin.sym} 280 120 0 0 {name=l78 lab=VCAS}
C {lab_pin.sym} 320 120 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=My l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l81 lab=YD}
C {lab_pin.sym} 320 270 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 280 240 0 0 {name=l83 lab=Y}
C {lab_pin.sym} 320 240 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=Mkc l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l86 lab=IOUT}
C {lab_pin.sym} 320 390 0 1 {name=l87 lab=KX}
C {lab_pin.sym} 280 360 0 0 {name=l88 lab=VCAS}
C {lab_pin.sym} 320 360 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=Mka l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l91 lab=KX}
C {lab_pin.sym} 320 510 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 280 480 0 0 {name=l93 lab=Y}
C {lab_pin.sym} 320 480 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mym l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l96 lab=P1}
C {lab_pin.sym} 320 630 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l98 lab=Y}
C {lab_pin.sym} 320 600 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mp1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l101 lab=P1}
C {lab_pin.sym} 620 -30 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l103 lab=P1}
C {lab_pin.sym} 620 0 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=Mpu l=1u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l106 lab=G}
C {lab_pin.sym} 620 90 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 580 120 0 0 {name=l108 lab=P1}
C {lab_pin.sym} 620 120 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=Mpd l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l111 lab=G}
C {lab_pin.sym} 620 270 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 580 240 0 0 {name=l113 lab=NB}
C {lab_pin.sym} 620 240 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mpb l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l116 lab=PB}
C {lab_pin.sym} 920 -30 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l118 lab=PB}
C {lab_pin.sym} 920 0 0 1 {name=l119 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=Mpbs_s1 l="tcleval([format %.6g [expr [kurfold::size copier_p unit l]/[kurfold::size copier_p unit segments].0]]u)" w="tcleval([kurfold::size copier_p unit w]u)" ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l121 lab=PB}
C {lab_pin.sym} 920 150 0 1 {name=l122 lab=Mpbs_1}
C {lab_pin.sym} 880 120 0 0 {name=l123 lab=BIAS}
C {lab_pin.sym} 920 120 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=Mpbs_s2 l="tcleval([format %.6g [expr [kurfold::size copier_p unit l]/[kurfold::size copier_p unit segments].0]]u)" w="tcleval([kurfold::size copier_p unit w]u)" ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l126 lab=Mpbs_1}
C {lab_pin.sym} 920 270 0 1 {name=l127 lab=Mpbs_2}
C {lab_pin.sym} 880 240 0 0 {name=l128 lab=BIAS}
C {lab_pin.sym} 920 240 0 1 {name=l129 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=Mpbs_s3 l="tcleval([format %.6g [expr [kurfold::size copier_p unit l]/[kurfold::size copier_p unit segments].0]]u)" w="tcleval([kurfold::size copier_p unit w]u)" ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l131 lab=Mpbs_2}
C {lab_pin.sym} 920 390 0 1 {name=l132 lab=Mpbs_3}
C {lab_pin.sym} 880 360 0 0 {name=l133 lab=BIAS}
C {lab_pin.sym} 920 360 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=Mpbs_s4 l="tcleval([format %.6g [expr [kurfold::size copier_p unit l]/[kurfold::size copier_p unit segments].0]]u)" w="tcleval([kurfold::size copier_p unit w]u)" ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l136 lab=Mpbs_3}
C {lab_pin.sym} 920 510 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 880 480 0 0 {name=l138 lab=BIAS}
C {lab_pin.sym} 920 480 0 1 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mnb l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l141 lab=NB}
C {lab_pin.sym} 920 570 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l143 lab=PB}
C {lab_pin.sym} 920 600 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=Mnd l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l146 lab=NB}
C {lab_pin.sym} 920 750 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 880 720 0 0 {name=l148 lab=NB}
C {lab_pin.sym} 920 720 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 840 0 0 {name=Mcas l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 1 {name=l151 lab=VCAS}
C {lab_pin.sym} 920 870 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 880 840 0 0 {name=l153 lab=VCAS}
C {lab_pin.sym} 920 840 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 960 0 0 {name=Mcass l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 990 0 1 {name=l156 lab=VCAS}
C {lab_pin.sym} 920 930 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 880 960 0 0 {name=l158 lab=PB}
C {lab_pin.sym} 920 960 0 1 {name=l159 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Ma1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l161 lab=A1}
C {lab_pin.sym} 1220 -30 0 1 {name=l162 lab=T}
C {lab_pin.sym} 1180 0 0 0 {name=l163 lab=SP}
C {lab_pin.sym} 1220 0 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=Ma2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=l166 lab=VB}
C {lab_pin.sym} 1220 90 0 1 {name=l167 lab=T}
C {lab_pin.sym} 1180 120 0 0 {name=l168 lab=IIN}
C {lab_pin.sym} 1220 120 0 1 {name=l169 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=Mat l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l171 lab=T}
C {lab_pin.sym} 1220 210 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 1180 240 0 0 {name=l173 lab=PB}
C {lab_pin.sym} 1220 240 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=Ma3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l176 lab=A1}
C {lab_pin.sym} 1220 390 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1180 360 0 0 {name=l178 lab=A1}
C {lab_pin.sym} 1220 360 0 1 {name=l179 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=Ma4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l181 lab=VB}
C {lab_pin.sym} 1220 510 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1180 480 0 0 {name=l183 lab=A1}
C {lab_pin.sym} 1220 480 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mcs l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l186 lab=VC}
C {lab_pin.sym} 1520 -30 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l188 lab=PB}
C {lab_pin.sym} 1520 0 0 1 {name=l189 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=Mcd l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l191 lab=VC}
C {lab_pin.sym} 1520 150 0 1 {name=l192 lab=Q}
C {lab_pin.sym} 1480 120 0 0 {name=l193 lab=VC}
C {lab_pin.sym} 1520 120 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 240 0 0 {name=Mq l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 1520 210 0 1 {name=l197 lab=Q}
C {lab_pin.sym} 1480 240 0 0 {name=l198 lab=VB}
C {lab_pin.sym} 1520 240 0 1 {name=l199 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=Mcatch l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l201 lab=P2}
C {lab_pin.sym} 1520 390 0 1 {name=l202 lab=IIN}
C {lab_pin.sym} 1480 360 0 0 {name=l203 lab=VC}
C {lab_pin.sym} 1520 360 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 480 0 0 {name=Mp2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 1 {name=l206 lab=P2}
C {lab_pin.sym} 1520 450 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1480 480 0 0 {name=l208 lab=P2}
C {lab_pin.sym} 1520 480 0 1 {name=l209 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mp2x l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l211 lab=N2}
C {lab_pin.sym} 1520 570 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 1480 600 0 0 {name=l213 lab=P2}
C {lab_pin.sym} 1520 600 0 1 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 720 0 0 {name=Mp2y l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l216 lab=IOUT}
C {lab_pin.sym} 1520 690 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1480 720 0 0 {name=l218 lab=P2}
C {lab_pin.sym} 1520 720 0 1 {name=l219 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 840 0 0 {name=Mn2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l221 lab=N2}
C {lab_pin.sym} 1520 870 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 1480 840 0 0 {name=l223 lab=N2}
C {lab_pin.sym} 1520 840 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 960 0 0 {name=Mn2x l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l226 lab=G}
C {lab_pin.sym} 1520 990 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1480 960 0 0 {name=l228 lab=N2}
C {lab_pin.sym} 1520 960 0 1 {name=l229 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 1080 0 0 {name=Rs w=0.5e-6 l=6e-6 b=0 model=rppd spiceprefix=X m=1 body=VSS}
C {lab_pin.sym} 100 1050 0 0 {name=l231 lab=G}
C {lab_pin.sym} 100 1110 0 0 {name=l232 lab=GC}
C {sg13g2_pr/rhigh.sym} 1900 0 0 0 {name=Rsp w=0.5e-6 l=20e-6 b=0 model=rhigh spiceprefix=X m=1 body=VSS}
C {lab_pin.sym} 1900 -30 0 0 {name=l234 lab=IOUT}
C {lab_pin.sym} 1900 30 0 0 {name=l235 lab=SP}
C {sg13g2_pr/cap_cmim.sym} 1900 120 0 0 {name=Csp w=15e-6 l=15e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1900 90 0 0 {name=l237 lab=SP}
C {lab_pin.sym} 1900 150 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=Cvb w=25e-6 l=25e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l240 lab=VB}
C {lab_pin.sym} 1300 630 0 0 {name=l241 lab=VSS}
T {Generated by xschem/draw_copier.tcl from its device list; edit the script and run it again} -200 -160 0 0 0.3 0.3 {}
