v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VDDC}
C {iopin.sym} -200 60 0 0 {name=p3 lab=VSS}
C {iopin.sym} -200 90 0 0 {name=p4 lab=VSSL}
C {iopin.sym} -200 120 0 0 {name=p5 lab=GC}
C {iopin.sym} -200 150 0 0 {name=p6 lab=GL}
C {iopin.sym} -200 180 0 0 {name=p7 lab=SP}
C {iopin.sym} -200 210 0 0 {name=p8 lab=NB}
C {iopin.sym} -200 240 0 0 {name=p9 lab=N}
C {iopin.sym} -200 270 0 0 {name=p10 lab=T}
C {iopin.sym} -200 300 0 0 {name=p11 lab=TB}
T {NODE, COPY AND LEG} 0 -80 0 0 0.4 0.4 {}
T {FIRST STAGE} 300 -80 0 0 0.4 0.4 {}
T {SECOND STAGE AND CLAMP} 600 -80 0 0 0.4 0.4 {}
T {INVERTER CHAIN} 900 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mc l="tcleval([format %.6g [expr [kurfold::size copier_p copy l]/[kurfold::size copier_p copy segments].0]]u)" w="tcleval([kurfold::size copier_p copy w]u)" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l22 lab=N}
C {lab_pin.sym} 20 -30 0 1 {name=l23 lab=VDDC}
C {lab_pin.sym} -20 0 0 0 {name=l24 lab=GC}
C {lab_pin.sym} 20 0 0 1 {name=l25 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Ml_s1 l="tcleval([format %.6g [expr [kurfold::size copier_p unit l]/[kurfold::size copier_p unit segments].0]]u)" w="tcleval([kurfold::size copier_p unit w]u)" ng=1 m="'2*k+4'" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l27 lab=N}
C {lab_pin.sym} 20 150 0 1 {name=l28 lab=Ml_1}
C {lab_pin.sym} -20 120 0 0 {name=l29 lab=GL}
C {lab_pin.sym} 20 120 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Ml_s2 l="tcleval([format %.6g [expr [kurfold::size copier_p unit l]/[kurfold::size copier_p unit segments].0]]u)" w="tcleval([kurfold::size copier_p unit w]u)" ng=1 m="'2*k+4'" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l32 lab=Ml_1}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=Ml_2}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=GL}
C {lab_pin.sym} 20 240 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=Ml_s3 l="tcleval([format %.6g [expr [kurfold::size copier_p unit l]/[kurfold::size copier_p unit segments].0]]u)" w="tcleval([kurfold::size copier_p unit w]u)" ng=1 m="'2*k+4'" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=Ml_2}
C {lab_pin.sym} 20 390 0 1 {name=l38 lab=Ml_3}
C {lab_pin.sym} -20 360 0 0 {name=l39 lab=GL}
C {lab_pin.sym} 20 360 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Ml_s4 l="tcleval([format %.6g [expr [kurfold::size copier_p unit l]/[kurfold::size copier_p unit segments].0]]u)" w="tcleval([kurfold::size copier_p unit w]u)" ng=1 m="'2*k+4'" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l42 lab=Ml_3}
C {lab_pin.sym} 20 510 0 1 {name=l43 lab=VSSL}
C {lab_pin.sym} -20 480 0 0 {name=l44 lab=GL}
C {lab_pin.sym} 20 480 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l47 lab=D1}
C {lab_pin.sym} 320 30 0 1 {name=l48 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l49 lab=N}
C {lab_pin.sym} 320 0 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l52 lab=D2}
C {lab_pin.sym} 320 150 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 280 120 0 0 {name=l54 lab=SP}
C {lab_pin.sym} 320 120 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=Mt l=4u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l57 lab=TAIL}
C {lab_pin.sym} 320 270 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 280 240 0 0 {name=l59 lab=NB}
C {lab_pin.sym} 320 240 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=Mb1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l62 lab=D1}
C {lab_pin.sym} 320 390 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 280 360 0 0 {name=l64 lab=NB}
C {lab_pin.sym} 320 360 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=Mb2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l67 lab=D2}
C {lab_pin.sym} 320 510 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 280 480 0 0 {name=l69 lab=NB}
C {lab_pin.sym} 320 480 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=P1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l72 lab=D1}
C {lab_pin.sym} 320 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l74 lab=D1}
C {lab_pin.sym} 320 600 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 720 0 0 {name=P2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l77 lab=D2}
C {lab_pin.sym} 320 690 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 280 720 0 0 {name=l79 lab=D2}
C {lab_pin.sym} 320 720 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 840 0 0 {name=P1m l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l82 lab=N3}
C {lab_pin.sym} 320 810 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 280 840 0 0 {name=l84 lab=D1}
C {lab_pin.sym} 320 840 0 1 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=N3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l87 lab=N3}
C {lab_pin.sym} 320 990 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 280 960 0 0 {name=l89 lab=N3}
C {lab_pin.sym} 320 960 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1080 0 0 {name=P2o l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1110 0 1 {name=l92 lab=OUT}
C {lab_pin.sym} 320 1050 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 280 1080 0 0 {name=l94 lab=D2}
C {lab_pin.sym} 320 1080 0 1 {name=l95 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=N3o l=0.5u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l97 lab=OUT}
C {lab_pin.sym} 320 1230 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l99 lab=N3}
C {lab_pin.sym} 320 1200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1320 0 0 {name=P2d l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 1 {name=l102 lab=OUTD}
C {lab_pin.sym} 320 1290 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 280 1320 0 0 {name=l104 lab=D2}
C {lab_pin.sym} 320 1320 0 1 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=N3d l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1410 0 1 {name=l107 lab=OUTD}
C {lab_pin.sym} 320 1470 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 280 1440 0 0 {name=l109 lab=N3}
C {lab_pin.sym} 320 1440 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=P1x l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l112 lab=OUT2}
C {lab_pin.sym} 620 -30 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l114 lab=D1}
C {lab_pin.sym} 620 0 0 1 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=Mx l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l117 lab=OUT2}
C {lab_pin.sym} 620 150 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 580 120 0 0 {name=l119 lab=OUTD}
C {lab_pin.sym} 620 120 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=Mcl l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 620 270 0 1 {name=l123 lab=N}
C {lab_pin.sym} 580 240 0 0 {name=l124 lab=OUT}
C {lab_pin.sym} 620 240 0 1 {name=l125 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=Mco l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 620 390 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 580 360 0 0 {name=l129 lab=OUT}
C {lab_pin.sym} 620 360 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=I1p l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l132 lab=A}
C {lab_pin.sym} 920 -30 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l134 lab=OUT2}
C {lab_pin.sym} 920 0 0 1 {name=l135 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=I1n l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l137 lab=A}
C {lab_pin.sym} 920 150 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 880 120 0 0 {name=l139 lab=OUT2}
C {lab_pin.sym} 920 120 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 240 0 0 {name=I2p l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l142 lab=T}
C {lab_pin.sym} 920 210 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 880 240 0 0 {name=l144 lab=A}
C {lab_pin.sym} 920 240 0 1 {name=l145 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=I2n l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l147 lab=T}
C {lab_pin.sym} 920 390 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 880 360 0 0 {name=l149 lab=A}
C {lab_pin.sym} 920 360 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=I3p l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 1 {name=l152 lab=TB}
C {lab_pin.sym} 920 450 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 880 480 0 0 {name=l154 lab=T}
C {lab_pin.sym} 920 480 0 1 {name=l155 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=I3n l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l157 lab=TB}
C {lab_pin.sym} 920 630 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=l159 lab=T}
C {lab_pin.sym} 920 600 0 1 {name=l160 lab=VSS}
T {Generated by xschem/draw_comparator.tcl from its device list; edit the script and run it again} -200 -160 0 0 0.3 0.3 {}
