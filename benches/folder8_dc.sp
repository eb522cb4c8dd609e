folder8 dc transfer, IIN 0 to 8 uA in 10 nA steps with 1 nA steps over 20 nA at each fold
.param vout=0.6

Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Iref bench iref 8u
Viout iout 0 {vout}
Xdut vdd 0 iin iref iout t1 t2 t3 t4 t5 t6 t7 folder8

* IIN and the monitors are altered between the points of one dc analysis of the dummy Vpoint.
* v(set) repeats IIN in uA, and v(phase) is 0 on the 10 nA steps, 1 on the 1 nA steps, 2 on the moves
* between folds and 3 during the second start.
Iin iin 0 0
Iset 0 set 0
Rset set 0 1meg
Iphase 0 phase 0
Rphase phase 0 1meg
Vpoint point 0 0
Rpoint point 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* START
* A point that fails leaves no row, and the run stops there.
* Supplies and IREF come up from zero in one analysis, each point starting from the one before.
* A new analysis, or a .nodeset, would start each point again from the nodeset state, and
* Newton then fails beyond the first fold.
let vtop = @vdd[dc]
let itop = @iref[dc]
let otop = @viout[dc]
compose ramp values 0.016667 0.041667 0.083333 0.125 0.16667 0.20833 0.25 0.29167 0.33333 0.41667 0.5 0.58333 0.66667 0.75 0.83333 0.91667 1
alter vdd dc = 0
alter vbench dc = 0
alter viout dc = 0
alter iref dc = 0
let done = 1
stop after 1
dc vpoint 0 1000000 1
let step = 0
while step < length(ramp)
  alter vdd dc = vtop*ramp[step]
  alter vbench dc = vtop*ramp[step]
  alter viout dc = otop*ramp[step]
  alter iref dc = itop*ramp[step]*ramp[step]
  let done = done + 1
  delete all
  stop after $&done
  resume
  if length(v(vdd)) < done
    echo Error: operating point $&done did not converge
    quit 1
  end
  let step = step + 1
end
let half = vtop/2

* SWEEP
* The folds rise in order, so only the next Tk is watched; the measurement checks the order.
let next = 1
let rise = vector(7)*0
let grid = 10
while grid <= 8000
  alter iin dc = grid*1e-9
  alter iset dc = grid*1e-9
  let done = done + 1
  delete all
  stop after $&done
  resume
  if length(v(vdd)) < done
    echo Error: operating point $&done did not converge
    quit 1
  end
  let last = done - 1
  let more = 1
  while more = 1
    let more = 0
    if next <= 7
      if v(t$&next)[$&last] > half
        let rise[next-1] = grid
        let next = next + 1
        let more = 1
      end
    end
  end
  let grid = grid + 10
end

* FOLDS
* Newton often fails where Tk falls again after a step back, so the 1 nA steps are taken on a
* second rising pass after a fresh start. Each fold is crossed from 15 nA below the 10 nA step
* at which Tk rose to 5 nA above it, and the input moves between folds in steps of at most 50 nA;
* the first move after a fold in steps of 100 nA took over 5,000 iterations at tt_27.
alter iphase dc = 3e-6
alter iin dc = 0
alter iset dc = 0
alter vdd dc = 0
alter vbench dc = 0
alter viout dc = 0
alter iref dc = 0
let done = done + 1
delete all
stop after $&done
resume
if length(v(vdd)) < done
  echo Error: operating point $&done did not converge
  quit 1
end
let step = 0
while step < length(ramp)
  alter vdd dc = vtop*ramp[step]
  alter vbench dc = vtop*ramp[step]
  alter viout dc = otop*ramp[step]
  alter iref dc = itop*ramp[step]*ramp[step]
  let done = done + 1
  delete all
  stop after $&done
  resume
  if length(v(vdd)) < done
    echo Error: operating point $&done did not converge
    quit 1
  end
  let step = step + 1
end
let at = 0
let k = 1
while k <= 7
  if rise[k-1] > 0
    let first = rise[k-1] - 15
    if first > at
      alter iphase dc = 2e-6
      let from = at
      let moves = ceil((first - from)/50)
      let move = 1
      while move < moves
        let at = from + (first - from)*move/moves
        alter iin dc = at*1e-9
        alter iset dc = at*1e-9
        let done = done + 1
        delete all
        stop after $&done
        resume
        if length(v(vdd)) < done
          echo Error: operating point $&done did not converge
          quit 1
        end
        let move = move + 1
      end
      let at = first
    end
    alter iphase dc = 1e-6
    while at <= rise[k-1] + 5
      alter iin dc = at*1e-9
      alter iset dc = at*1e-9
      let done = done + 1
      delete all
      stop after $&done
      resume
      if length(v(vdd)) < done
        echo Error: operating point $&done did not converge
        quit 1
      end
      let at = at + 1
    end
    let at = at - 1
  end
  let k = k + 1
end
delete all
let supply = v(vdd)
wrdata dc.txt v(set) v(phase) i(viout) i(vdd) supply v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.endc
.end
