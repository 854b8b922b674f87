etal dev: bias currents
Vdd vdda 0 {vdd}
X1 vdda 0 ib1 ib2 ib3 etal_bias
Vb1 vdda ib1d 0
XP1 ib1 ib1 ib1d ib1d sg13_hv_pmos w=10u l=2u ng=1
Vb2 vdda ib2d 0
XP2 ib2 ib2 ib2d ib2d sg13_hv_pmos w=10u l=2u ng=1
Vb3 vdda ib3d 0
XP3 ib3 ib3 ib3d ib3d sg13_hv_pmos w=4u l=4u ng=1
.control
set num_threads=1
op
print i(vb1) i(vb2) i(vb3) i(vdd) v(x1.na) v(x1.ns) v(x1.nc)
tran 10n 40u uic
.endc
.end
