folder8 fold points, a rising walk and a bisection on Tk within 150 nA of each k x 1 uA
.param vout=0.6

Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Iref bench iref 8u
Viout iout 0 {vout}
Xdut vdd 0 iin iref iout t1 t2 t3 t4 t5 t6 t7 folder8

* IIN and the monitors are altered between the points of one dc analysis of the dummy Vpoint.
* v(set) repeats IIN in uA, and v(win) is k on the points of fold k's search and 0 between.
Iin iin 0 0
Iset 0 set 0
Rset set 0 1meg
Iwin 0 win 0
Rwin win 0 1meg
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

* SEARCH
* The input rises to the lower window edge in steps of 50 nA, walks up in steps of 50 nA until
* Tk rises, and halves that bracket to res nA. Moves of 100 nA or more after a fold, and rising
* steps of 300 nA across it, took thousands of iterations at tt_27, where 50 nA steps take two or
* three. After the bisection the input returns to the lowest point above the fold before it moves
* on. v(win) is k on the points of fold k's search and 0 on the moves.
let res = 1
let step = 50
let at = 0
let k = 1
while k <= 7
  let low = k*1000 - 150
  let high = k*1000 + 150
  let moves = ceil((low - at)/step)
  let from = at
  let move = 1
  while move <= moves
    let at = from + (low - from)*move/moves
    if move = moves
      alter iwin dc = k*1e-6
    end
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
  let below = at
  let above = 0
  if v(t$&k)[done-1] > half
    let above = at
  end
  while above = 0
    if at >= high
      break
    end
    let at = at + step
    if at > high
      let at = high
    end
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
    if v(t$&k)[done-1] > half
      let above = at
    else
      let below = at
    end
  end
  if above > below
    while above - below > res
      let at = floor((below + above)/2)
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
      if v(t$&k)[done-1] > half
        let above = at
      else
        let below = at
      end
    end
  end
  alter iwin dc = 0
  if at < above
    let at = above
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
  end
  let k = k + 1
end
delete all
let supply = v(vdd)
wrdata folds.txt v(set) v(win) i(viout) supply v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.endc
.end
