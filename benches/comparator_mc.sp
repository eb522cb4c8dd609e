comparator decision error of fold 7 under mismatch, in input terms

Vdd vdd 0 {vdd}
Vsp sp 0 0.6
Vbench bench 0 {vdd}

* first-stage bias, as the folder derives it from IREF
Inb bench nb 0.15u
XMnb nb nb 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* Copy and leg gate lines from diode-connected bench references. The decision error does not
* depend on them, because the copy and leg currents are read with the node held at the set point.
* Ir is the copy current, 4.5 uA, near the fold of leg 7.
XMr gc gc bench bench sg13_lv_pmos w=3.5u l=7u ng=1 m=1
Ir gc 0 4.5u
XMu1 gl gl u1 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
XMu2 u1 gl u2 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
XMu3 u2 gl u3 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
XMu4 u3 gl 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
Iu bench gl 1u

* Rforce holds the node at the set point when it is altered to 1 Ohm.
Vdds7 vdd vdds7 0
Vddc7 vdd vddc7 0
Vssl7 vssl7 0 0
Itest7 0 n7 0
Rforce7 n7 sp 1e15
X7 vdds7 vddc7 0 vssl7 gc gl sp nb n7 t7 tb7 comparator k=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
alter @ir[dc] = 4.5u
alter rforce7 = 1
op
wrdata force_f7.txt v(vdd) i(vddc7) i(vssl7) v(n7)
let lo = -(i(vddc7) - i(vssl7)) - 30e-9
let hi = -(i(vddc7) - i(vssl7)) + 30e-9
set lo = $&lo
set hi = $&hi
alter rforce7 = 1e15
dc itest7 $lo $hi 0.1e-9
wrdata sweep_f7_rise.txt v(vdd) v(t7) i(vdds7) i(vddc7) i(vssl7) v(n7)
dc itest7 $hi $lo -0.1e-9
wrdata sweep_f7_fall.txt v(vdd) v(t7) i(vdds7) i(vddc7) i(vssl7) v(n7)
.endc
.end
