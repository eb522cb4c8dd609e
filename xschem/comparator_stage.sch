v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 0 {name=p3 lab=SP}
C {iopin.sym} -200 90 0 0 {name=p4 lab=NB}
C {iopin.sym} -200 120 0 0 {name=p5 lab=N}
C {iopin.sym} -200 150 0 0 {name=p6 lab=T}
C {iopin.sym} -200 180 0 0 {name=p7 lab=TB}
T {FIRST STAGE} 0 -80 0 0 0.4 0.4 {}
T {SECOND STAGE AND CLAMP} 300 -80 0 0 0.4 0.4 {}
T {INVERTER CHAIN} 600 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=N}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l22 lab=D2}
C {lab_pin.sym} 20 150 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} -20 120 0 0 {name=l24 lab=SP}
C {lab_pin.sym} 20 120 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Mt l=4u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 270 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 20 240 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=Mb1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l32 lab=D1}
C {lab_pin.sym} 20 390 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 20 360 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mb2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l37 lab=D2}
C {lab_pin.sym} 20 510 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 20 480 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=P1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l42 lab=D1}
C {lab_pin.sym} 20 570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=D1}
C {lab_pin.sym} 20 600 0 1 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=P2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l47 lab=D2}
C {lab_pin.sym} 20 690 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l49 lab=D2}
C {lab_pin.sym} 20 720 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=P1m l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l52 lab=N3}
C {lab_pin.sym} 20 810 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l54 lab=D1}
C {lab_pin.sym} 20 840 0 1 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=N3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l57 lab=N3}
C {lab_pin.sym} 20 990 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} -20 960 0 0 {name=l59 lab=N3}
C {lab_pin.sym} 20 960 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=P2o l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l62 lab=OUT}
C {lab_pin.sym} 20 1050 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l64 lab=D2}
C {lab_pin.sym} 20 1080 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=N3o l=0.5u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=OUT}
C {lab_pin.sym} 20 1230 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l69 lab=N3}
C {lab_pin.sym} 20 1200 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=P2d l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l72 lab=OUTD}
C {lab_pin.sym} 20 1290 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l74 lab=D2}
C {lab_pin.sym} 20 1320 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=N3d l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l77 lab=OUTD}
C {lab_pin.sym} 20 1470 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} -20 1440 0 0 {name=l79 lab=N3}
C {lab_pin.sym} 20 1440 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=P1x l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l82 lab=OUT2}
C {lab_pin.sym} 320 -30 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l84 lab=D1}
C {lab_pin.sym} 320 0 0 1 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=Mx l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l87 lab=OUT2}
C {lab_pin.sym} 320 150 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 280 120 0 0 {name=l89 lab=OUTD}
C {lab_pin.sym} 320 120 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=Mcl l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 320 270 0 1 {name=l93 lab=N}
C {lab_pin.sym} 280 240 0 0 {name=l94 lab=OUT}
C {lab_pin.sym} 320 240 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=Mco l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 320 390 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 280 360 0 0 {name=l99 lab=OUT}
C {lab_pin.sym} 320 360 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=I1p l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l102 lab=A}
C {lab_pin.sym} 620 -30 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l104 lab=OUT2}
C {lab_pin.sym} 620 0 0 1 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=I1n l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l107 lab=A}
C {lab_pin.sym} 620 150 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 580 120 0 0 {name=l109 lab=OUT2}
C {lab_pin.sym} 620 120 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=I2p l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l112 lab=T}
C {lab_pin.sym} 620 210 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 580 240 0 0 {name=l114 lab=A}
C {lab_pin.sym} 620 240 0 1 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=I2n l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l117 lab=T}
C {lab_pin.sym} 620 390 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 580 360 0 0 {name=l119 lab=A}
C {lab_pin.sym} 620 360 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=I3p l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 1 {name=l122 lab=TB}
C {lab_pin.sym} 620 450 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 580 480 0 0 {name=l124 lab=T}
C {lab_pin.sym} 620 480 0 1 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=I3n l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l127 lab=TB}
C {lab_pin.sym} 620 630 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l129 lab=T}
C {lab_pin.sym} 620 600 0 1 {name=l130 lab=VSS}
T {Generated by xschem/draw_comparator.tcl from its device list; edit the script and run it again} -200 -160 0 0 0.3 0.3 {}
