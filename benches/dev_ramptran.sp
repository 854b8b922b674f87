etal dev: ramp transient
Vdd vdda 0 {vdd}
Iib ib 0 1u
Vrr rrst_h 0 pwl(0 {vdd} 3u {vdd} 3.005u 0)
Vrrb rrst_hb 0 pwl(0 0 3u 0 3.005u {vdd})
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vbal bal 0 1.3
X1 vdda 0 out bal rrst_h rrst_hb t3 t2 t1 t0 ib etal_ramp
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(x1.cr) v(out) i(vdd)
tran 20n 105u
wrdata ramp.txt v(x1.cr)
meas tran t05 when v(x1.cr)=0.5
meas tran t25 when v(x1.cr)=2.5
let sl = 2.0/(t25-t05)/1e3
print sl
.endc
.end
