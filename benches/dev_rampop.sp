etal dev: ramp op
Vdd vdda 0 {vdd}
Iib ib 0 1u
Vrr rrst_h 0 {vdd}
Vrrb rrst_hb 0 0
Vt3 t3 0 0
Vt2 t2 0 {vdd}
Vt1 t1 0 {vdd}
Vt0 t0 0 {vdd}
Vbal bal 0 1.3
X1 vdda 0 out bal rrst_h rrst_hb t3 t2 t1 t0 ib0 etal_ramp
Vib ib ib0 0
.control
set num_threads=1
op
print v(ib) v(x1.nd) v(x1.g2) v(x1.nx) v(x1.cr) i(vdd) v(out)
let vsd_master = 3.3 - v(x1.nd)
print vsd_master
.endc
.end
