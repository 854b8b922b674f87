etal gm bench
*-------------------------------------------------------------------------------
* gm.sp   buffer input-stage gm over common mode
*-------------------------------------------------------------------------------
Vdd vdda 0 pwl(0 0 2u {vdd})
* bias: etal_bias as in the channel, one output to each block
Xbias vdda 0 ib ib_cmp ib_ramp etal_bias
Vin src 0 pwl(0 0.08 20u 0.08 264u 2.52 274u 2.52 518u 0.08)
Rs src inp 1k
Xdut vdda 0 inp out out ib etal_buf
* next stages: sampler tracking, ramp in reset (balance switch on, trim 7), comparator
* zeroing (az high), as while rrst is high
Xsmp vdda 0 out vh vdda 0 etal_smp
Xramp vdda 0 vramp out vdda 0 0 vdda vdda vdda ib_ramp etal_ramp
Xcmp vdda 0 vramp 0 cout ib_cmp vdda 0 etal_cmp
Ccl cout 0 10f
.option method=gear reltol=1e-5 vntol=1e-7
.save v(inp) v(out)
.control
set num_threads=1
tran 0.1u 518u 0 0.1u
let ok = length(time)
if ok < 100
  echo "gm: transient did not run"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata gm_ramp.txt v(inp) v(out)
.endc
.end
