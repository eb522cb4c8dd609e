folder8 with IOUT opened at IIN 4 uA and the load returning
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include NETLIST
.include NODESETS

Vdd vdd 0 1.2
Vbench bench 0 1.2
Iref bench iref 8u
Iin iin 0 pwl(0 0 0.5u 0 1.5u 4u)
Xdut vdd 0 iin iref iout t1 t2 t3 t4 t5 t6 t7 folder8

* the load opens from 4 us to 6 us
Vload load 0 0.6
Sload iout load open 0 switch
Vopen open 0 pwl(0 1 4u 1 4.001u 0 6u 0 6.001u 1)
.model switch sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set num_threads=1
* the trapezoidal rule rings by +-1 uA on IOUT through the closed switch
option method=gear
set wr_vecnames
set wr_singlescale
option numdgt=8
tran 5n 10u 0 50n
wrdata tran.txt i(vload) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.endc
.end
