v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 4 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SP dir=inout}
L 4 -100 80 -80 80 {}
T {SP} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=NB dir=inout}
L 4 -100 120 -80 120 {}
T {NB} -75 114 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=N dir=inout}
L 4 100 0 80 0 {}
T {N} 40 -6 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=T dir=inout}
L 4 100 40 80 40 {}
T {T} 40 34 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=TB dir=inout}
L 4 100 80 80 80 {}
T {TB} 40 74 0 0 0.2 0.2 {}
T {comparator_stage} -60 -45 0 0 0.25 0.25 {}
