comparator decision error and supply, folds 1 and 7, node held at the set point

Vdd vdd 0 {vdd}
Vsp sp 0 {sp}
Vbench bench 0 {vdd}

* first-stage bias, as the folder derives it from IREF
Inb bench nb 0.15u
XMnb nb nb 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* Copy and leg gate lines from diode-connected bench references. The decision error does not
* depend on them, because the copy and leg currents are read with the node held at the set point.
* Ir is the copy current: 1.5 uA near the fold of leg 1, 4.5 uA near that of leg 7, 1 uA zero input, 5 uA full scale.
XMr gc gc bench bench sg13_lv_pmos w=3.5u l=7u ng=1 m=1
Ir gc 0 1.5u
XMu1 gl gl u1 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
XMu2 u1 gl u2 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
XMu3 u2 gl u3 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
XMu4 u3 gl 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
Iu bench gl 1u

* Each comparator has its own stage supply, copy supply and leg return, so that the three
* currents are read apart. Rforce holds the node at the set point when it is altered to 1 Ohm.
Vdds1 vdd vdds1 0
Vddc1 vdd vddc1 0
Vssl1 vssl1 0 0
Itest1 0 n1 0
Rforce1 n1 sp 1e15
X1 vdds1 vddc1 0 vssl1 gc gl sp nb n1 t1 tb1 comparator k=1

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
foreach fold 1 7
  if $fold = 1
    alter @ir[dc] = 1.5u
  else
    alter @ir[dc] = 4.5u
  end
  alter rforce$fold = 1
  op
  wrdata force_f{$fold}.txt v(vdd) i(vddc$fold) i(vssl$fold) v(n$fold)
  let lo = -(i(vddc$fold) - i(vssl$fold)) - 30e-9
  let hi = -(i(vddc$fold) - i(vssl$fold)) + 30e-9
  set lo = $&lo
  set hi = $&hi
  alter rforce$fold = 1e15
  dc itest$fold $lo $hi 0.1e-9
  wrdata sweep_f{$fold}_rise.txt v(vdd) v(t$fold) i(vdds$fold) i(vddc$fold) i(vssl$fold) v(n$fold)
  dc itest$fold $hi $lo -0.1e-9
  wrdata sweep_f{$fold}_fall.txt v(vdd) v(t$fold) i(vdds$fold) i(vddc$fold) i(vssl$fold) v(n$fold)
end
alter @ir[dc] = 1u
op
wrdata state_zero.txt v(vdd) i(vdds1) i(vddc1) i(vssl1) v(t1) v(n1) i(vdds7) i(vddc7) i(vssl7) v(t7) v(n7)
alter @ir[dc] = 5u
op
wrdata state_full.txt v(vdd) i(vdds1) i(vddc1) i(vssl1) v(t1) v(n1) i(vdds7) i(vddc7) i(vssl7) v(t7) v(n7)
.endc
.end
