scaler mirror array ratio error at 8 uA reference, outputs held at 0.6 V

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench bench 0 {vdd}

Iref bench iref 8u
Vref iref ref 0
XDUT ref l1 l2 l3 l4 l5 l6 l7 y1 y2 y3 y4 y5 y6 y7 k g vss scaler

* Ideal loop holding the reference drain at 0.6 V. An E source lets Newton wander far off the
* rails on G, so the gate is driven by a B source that tanh keeps inside the supply.
Bloop g 0 V = {vdd}/2 + {vdd}/2 * tanh(1e4 * (v(ref) - 0.6) / ({vdd}/2))
.nodeset v(ref)=0.6

Vl1 l1 0 0.6
Vl2 l2 0 0.6
Vl3 l3 0 0.6
Vl4 l4 0 0.6
Vl5 l5 0 0.6
Vl6 l6 0 0.6
Vl7 l7 0 0.6
Vy1 y1 0 0.6
Vy2 y2 0 0.6
Vy3 y3 0 0.6
Vy4 y4 0 0.6
Vy5 y5 0 0.6
Vy6 y6 0 0.6
Vy7 y7 0 0.6
Vk k 0 0.6

.control
set num_threads=1
op
let iref = i(vref)
compose units values 6 8 10 12 14 16 18 4 4 4 4 4 4 4 8
let k = 0
foreach pin l1 l2 l3 l4 l5 l6 l7 y1 y2 y3 y4 y5 y6 y7 k
  * the sink current leaves the held node, so it reads negative through its source
  let error = 100 * abs(-i(v{$pin}) / (units[k] / 32 * iref) - 1)
  if k = 0
    let largest = error
  end
  if error > largest
    let largest = error
  end
  echo "ratio_error_pct = $&error"
  echo "ratio_error_{$pin}_pct = $&error"

  * cleared so that a failed step prints nothing rather than the previous output's figure
  unlet error
  let k = k + 1
end
echo "ratio_error_max_pct = $&largest"
.endc
.end
