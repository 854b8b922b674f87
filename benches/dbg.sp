etal dbg: operating point of the buffer
Vdd vdda 0 {vdd}
Iib ib 0 5u
Vcm cm 0 1.3
Rs cm inp 1k
Xdut vdda 0 inp out out ib etal_buf
Xsmp vdda 0 out vh vdda 0 etal_smp
Ccmp out 0 50f
.control
set num_threads=1
alter Vcm dc = 1.9
op
*echo "latched? out=$&v(out) i(ntail sink x3)=$&@n.xdut.xmnm3.nsg13_hv_nmos[ids] isn=$&@n.xdut.xmsn.nsg13_hv_nmos[ids] isp=$&@n.xdut.xmsp.nsg13_hv_pmos[ids] imn2=$&@n.xdut.xmn2.nsg13_hv_nmos[ids]"
dc Vcm 0.1 2.5 0.1
print v(xdut.ptail) v(xdut.ntail) v(xdut.nsw) v(xdut.psw)
print v(out) v(xdut.fpl) v(xdut.fnl) v(xdut.vrefp)
.endc
.end
