* three parallel units of one PMOS (drain and source named either way), one unit of another
.subckt cell vdda vssa a y
X0 vdda g y vdda sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X1 y g vdda vdda sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X2 vdda g y vdda sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X3 y a vssa vssa sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X4 y n1 vssa rppd l=26u w=0.5u
Cw0 y a 1.5e-15
Rfloat0 n1 0 1e15
.ends cell
