etal gm_buf bench
*-------------------------------------------------------------------------------
* gm_buf.sp   buffer input-stage gm, the buffer alone
*-------------------------------------------------------------------------------
.include ip/etal_smp.spice

Vdd vdda 0 pwl(0 0 2u {vdd})

* bias: 5 uA sunk from ib by a copy of etal_bias XMO1, mirrored 1:1
Ibias vdda nbias 5u
XMBD nbias nbias 0 0 sg13_hv_nmos w=7.5u l=24u ng=1 as=2.6p ad=2.6p ps=15.7u pd=15.7u
XMBO ib    nbias 0 0 sg13_hv_nmos w=7.5u l=24u ng=1 as=2.6p ad=2.6p ps=15.7u pd=15.7u
Cib  ib 0 20f

* input ramp through 1 kOhm
Vin src 0 pwl(0 0.08 20u 0.08 264u 2.52 274u 2.52 518u 0.08)
Rs src inp 1k

* buffer in unity gain, loaded as in the channel: sampler tracking onto C_H, comparator input
Xdut vdda 0 inp out out ib etal_buf
Xsmp vdda 0 out vh vdda 0 etal_smp
Ccmp out 0 50f

.option method=gear reltol=1e-5 vntol=1e-7
.save v(inp) v(out)
.control
set num_threads=1
tran 0.1u 518u 0 0.1u
let ok = length(time)
if ok < 100
  echo "gm_buf: transient did not run"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata gm_ramp.txt v(inp) v(out)
.endc
.end
