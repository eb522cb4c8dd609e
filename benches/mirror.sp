cascode mirror copy error at 1 uA and 8 uA, outputs held at 0.6 V

.param iin=1u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench bench 0 {vdd}

* NMOS mirrors sink their input from the bench supply
Inl bench inl {iin}
XNL inl onl1 onl2 vdd vss nmirror_large
Vnl1 onl1 0 0.6
Vnl2 onl2 0 0.6

Ins bench ins {iin}
XNS ins ons1 ons2 vdd vss nmirror_small
Vns1 ons1 0 0.6
Vns2 ons2 0 0.6

* the PMOS mirror sources its input into the bench ground
Ip inp 0 {iin}
XP inp op1 op2 vdd vss pmirror
Vp1 op1 0 0.6
Vp2 op2 0 0.6

.control
let large = 0
let small = 0
let pmos = 0
foreach current 1e-6 8e-6
  alterparam iin = $current
  reset
  op
  let e = abs(abs(i(vnl1)) / $current - 1) * 100
  if e > large
    let large = e
  end
  let e = abs(abs(i(vnl2)) / $current - 1) * 100
  if e > large
    let large = e
  end
  let e = abs(abs(i(vns1)) / $current - 1) * 100
  if e > small
    let small = e
  end
  let e = abs(abs(i(vns2)) / $current - 1) * 100
  if e > small
    let small = e
  end
  let e = abs(abs(i(vp1)) / $current - 1) * 100
  if e > pmos
    let pmos = e
  end
  let e = abs(abs(i(vp2)) / $current - 1) * 100
  if e > pmos
    let pmos = e
  end
end
echo "copy_error_pct = $&large"
echo "copy_error_pct = $&small"
echo "copy_error_pct = $&pmos"
echo "nmirror_large_error_pct = $&large"
echo "nmirror_small_error_pct = $&small"
echo "pmirror_error_pct = $&pmos"
.endc
.end
