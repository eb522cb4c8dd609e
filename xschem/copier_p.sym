v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
L 4 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IIN dir=inout}
L 4 -100 0 -80 0 {}
T {IIN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IOUT dir=inout}
L 4 -100 40 -80 40 {}
T {IOUT} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=BIAS dir=inout}
L 4 -100 80 -80 80 {}
T {BIAS} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=C1 dir=inout}
L 4 80 -80 100 -80 {}
T {C1} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=C2 dir=inout}
L 4 80 -50 100 -50 {}
T {C2} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=C3 dir=inout}
L 4 80 -20 100 -20 {}
T {C3} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=C4 dir=inout}
L 4 80 10 100 10 {}
T {C4} 75 4 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=C5 dir=inout}
L 4 80 40 100 40 {}
T {C5} 75 34 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=C6 dir=inout}
L 4 80 70 100 70 {}
T {C6} 75 64 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=C7 dir=inout}
L 4 80 100 100 100 {}
T {C7} 75 94 0 1 0.2 0.2 {}
T {@symname} -40 124 0 0 0.25 0.25 {}
T {@name} -40 -124 0 0 0.25 0.25 {}
