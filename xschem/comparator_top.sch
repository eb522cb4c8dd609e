v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {comparator.sym} 0 0 0 0 {name=x1 k=1}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -100 40 0 0 {name=l2 lab=VDDC}
C {lab_pin.sym} -100 80 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -100 120 0 0 {name=l4 lab=VSSL}
C {lab_pin.sym} -100 160 0 0 {name=l5 lab=GC}
C {lab_pin.sym} -100 200 0 0 {name=l6 lab=GL}
C {lab_pin.sym} -100 240 0 0 {name=l7 lab=SP}
C {lab_pin.sym} -100 280 0 0 {name=l8 lab=NB}
C {lab_pin.sym} 100 0 0 1 {name=l9 lab=N}
C {lab_pin.sym} 100 40 0 1 {name=l10 lab=T}
C {lab_pin.sym} 100 80 0 1 {name=l11 lab=TB}
