etal headroom bench
*-------------------------------------------------------------------------------
* headroom.sp   ramp, buffer and comparator linearity to 2.73 V
*-------------------------------------------------------------------------------
.param lev=2.5
Vdd vdda 0 {vdd}
* bias of parts 1 and 3; its buffer output ends in etal_buf's input diode size
Xbias vdda 0 ibb1 ibc ibr etal_bias
XMLb ibb1 ibb1 vdda vdda sg13_hv_pmos w=80u l=2u ng=2 as=27.2p ad=27.2p ps=161.36u pd=161.36u
* 1. ramp
Vrr rrst_h 0 pwl(0 {vdd} 3u {vdd} 3.005u 0)
Vrrb rrst_hb 0 pwl(0 0 3u 0 3.005u {vdd})
Xramp vdda 0 rout bal rrst_h rrst_hb vdda vdda vdda vdda ibr etal_ramp
Vbal bal 0 1.3
Cload rout 0 0.2p
* 2. buffer
Vin inp 0 2.5
* bias of part 2
Xbias2 vdda 0 ibb ibc2 ibr2 etal_bias
* the DC sweep's operating point starts from the bias loop's neighbourhood: without it Newton,
* gmin and source stepping and the transient operating point all failed on xbias2.nb at ss,
* 0 C, wcs passives, VDDA 3.6 V
.nodeset v(xbias2.na)=1.2 v(xbias2.nb)=2.1 v(xbias2.nc)={vdd-1.0}
Xbuf vdda 0 inp bout bout ibb etal_buf
Xsmp vdda 0 bout vh vdda 0 etal_smp
* next stages as while rrst is high: ramp in reset, comparator zeroing
Xramp2 vdda 0 vr2 bout vdda 0 0 vdda vdda vdda ibr2 etal_ramp
Xcmp2 vdda 0 vr2 0 cout2 ibc2 vdda 0 etal_cmp
Ccl2 cout2 0 10f
* 3. comparator: zeroed at the level until 1 us, the ramp from 150 mV below from 1.31 us
Vlev levs 0 {lev}
Rh levs inn 10k
Ch inn 0 4p
Vaz azh 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vazb azhb 0 pwl(0 0 1u 0 1.005u {vdd})
Vr ramps 0 pwl(0 {lev} 1.3u {lev} 1.31u {lev-0.15} 11.31u {lev-0.15+0.319})
Rr ramps cinp 1k
Xcmp vdda 0 cinp inn cout ibc azh azhb etal_cmp
Ccl cout 0 10f
.option method=gear reltol=1e-4
.control
set num_threads=1
* 1. ramp at trim 15, 95 us (each analysis makes a new plot: figures are printed at once)
tran 20n 95u 0 50n
meas tran t05 when v(xramp.cr)=0.5 rise=1
meas tran t20 when v(xramp.cr)=2.0 rise=1
meas tran t26 when v(xramp.cr)=2.6 rise=1
meas tran t273 when v(xramp.cr)=2.73 rise=1
let slope = 1.5/(t20 - t05)
let ramp_slope_mv_us = slope/1e3
let ramp_bow_2v6_lsb = abs(slope*(t26 - t05) - 2.1)/2.490e-3
let ramp_bow_2v73_lsb = abs(slope*(t273 - t05) - 2.23)/2.490e-3
echo "ramp_slope_mv_us = $&ramp_slope_mv_us"
echo "ramp_bow_2v6_lsb = $&ramp_bow_2v6_lsb"
echo "ramp_bow_2v73_lsb = $&ramp_bow_2v73_lsb"
* 2. buffer follower error
dc vin 2.3 2.8 0.01
let berr = v(bout) - v(inp)
meas dc e25 find berr at=2.5
meas dc e273 find berr at=2.73
let buf_err_change_lsb = abs(e273 - e25)/2.490e-3
echo "buf_err_change_lsb = $&buf_err_change_lsb"
* 3. comparator delay at 2.5 and 2.73 V
alterparam lev = 2.5
reset
tran 1n 6.2u 0 5n
meas tran c25 when v(cout)=1.5 rise=1 from=1.4u
let d25 = (c25 - 1.31e-6 - 0.15/31.9e3)*1e9
echo "cmp_delay_2v5_ns = $&d25"
set d25s = "$&d25"
alterparam lev = 2.73
reset
tran 1n 6.2u 0 5n
meas tran c273 when v(cout)=1.5 rise=1 from=1.4u
let d273 = (c273 - 1.31e-6 - 0.15/31.9e3)*1e9
let dchg = abs(d273 - $d25s)
echo "cmp_delay_2v73_ns = $&d273"
echo "cmp_delay_change_ns = $&dchg"
.endc
.end
