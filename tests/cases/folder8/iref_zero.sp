folder8 operating point with IREF absent and IIN at full scale
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include NETLIST

Vdd vdd 0 1.2
Vbench bench 0 1.2
Iref bench iref 0
Iin iin 0 8u
Viout iout 0 0.6
Xdut vdd 0 iin iref iout t1 t2 t3 t4 t5 t6 t7 folder8

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=8
op
wrdata op.txt all i(vdd) i(viout)
.endc
.end
