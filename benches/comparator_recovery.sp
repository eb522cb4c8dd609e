comparator recovery, fold 1 after a falling full-scale step and fold 7 after a rising one

Vdd vdd 0 {vdd}
Vsp sp 0 0.6
Vbench bench 0 {vdd}

Inb bench nb 0.15u
XMnb nb nb 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* Gate voltages of the copy line at full scale (5 uA a copy) and zero input (1 uA), and of the
* leg line, from references held at the set point. The references are slowed by an RC, and the
* comparators see only the held sources, which the control block sets from an operating point.
XMrf grf gfr bench bench sg13_lv_pmos w=3.5u l=7u ng=1 m=1
Irf grf 0 5u
Bgf gfx 0 V = 0.6 + 0.6 * tanh(1e3 * (v(grf) - 0.6) / 0.6)
Rgf gfx gfr 1k
Cgf gfr 0 1p
XMrz grz gzr bench bench sg13_lv_pmos w=3.5u l=7u ng=1 m=1
Irz grz 0 1u
Bgz gzx 0 V = 0.6 + 0.6 * tanh(1e3 * (v(grz) - 0.6) / 0.6)
Rgz gzx gzr 1k
Cgz gzr 0 1p
XMu1 gu glr u1 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
XMu2 u1 glr u2 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
XMu3 u2 glr u3 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
XMu4 u3 glr 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=4
Iu bench gu 1u
Bgl glx 0 V = 0.6 + 0.6 * tanh(1e3 * (v(gu) - 0.6) / 0.6)
Rgl glx glr 1k
Cgl glr 0 1p
.nodeset v(grf)=0.6 v(grz)=0.6 v(gu)=0.6
Vfull gfull 0 0.4
Vzero gzero 0 0.6
Vleg gl 0 0.4

* The copier drives the comparator line behind its series resistor. The step control s goes
* 0 to 1 at 100 ns (input falls to zero) and back at 600 ns (input rises to full scale).
Vs s 0 pwl(0 0 100n 0 101n 1 600n 1 601n 0)
Bdrive gd 0 V = v(gfull) + (v(gzero) - v(gfull)) * v(s)
XRs gd gc 0 rppd w=0.5e-6 l=6e-6 b=0 m=1
XMo co gc bench bench sg13_lv_pmos w=3.5u l=7u ng=1 m=5
Vco co 0 0.6

X1 vdd vdd 0 0 gc gl sp nb n1 t1 tb1 comparator k=1
X7 vdd vdd 0 0 gc gl sp nb n7 t7 tb7 comparator k=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let full = v(gfr)
let zero = v(gzr)
let leg = v(glr)
alter vfull dc = $&full
alter vzero dc = $&zero
alter vleg dc = $&leg
tran 0.1n 900n 0 0.1n
wrdata recovery.txt v(vdd) v(s) v(t1) v(t7) v(n1) v(n7)
.endc
.end
