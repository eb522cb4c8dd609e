folder8 step response, IIN 0 to 8 uA and back with 1 ns edges
.param vout=0.6
.include build/bench/folder8.nodeset

Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Iref bench iref 8u
Viout iout 0 {vout}
Xdut vdd 0 iin iref iout t1 t2 t3 t4 t5 t6 t7 folder8

* v(set) repeats IIN in uA
Iin iin 0 pwl(0 0 1u 0 1.001u 8u 3u 8u 3.001u 0)
Iset 0 set pwl(0 0 1u 0 1.001u 8u 3u 8u 3.001u 0)
Rset set 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* With a larger time step, a comparator that switches can leave the PSP models with NaN
tran 2n 5u 0 2n
let supply = v(vdd)
wrdata step.txt v(set) i(viout) supply
.endc
.end
