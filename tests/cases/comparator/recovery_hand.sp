comparator recovery against charge over current, ideal elements
Vdd vdd 0 1.2
Vs s 0 pwl(0 0 100n 0 101n 1 600n 1 601n 0)

* NODES
C1 n1 0 50f
C7 n7 0 50f
.ic v(n1)=1.2 v(n7)=0.3

* CURRENTS
B1 n1 0 I = 0.5u * v(s)
B7 0 n7 I = 0.5u * (1 - v(s)) * u(time - 300n)

* IDEAL COMPARATORS
Bt1 t1 0 V = 0.6 + 0.6 * tanh((v(n1) - 0.6) / 1m)
Bt7 t7 0 V = 0.6 + 0.6 * tanh((v(n7) - 0.6) / 1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 900n 0 0.1n uic
wrdata recovery.txt v(vdd) v(s) v(t1) v(t7) v(n1) v(n7)
.endc
.end
