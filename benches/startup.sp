etal startup bench
*-------------------------------------------------------------------------------
* startup.sp   reference start-up: fast, slow ramps and a dip
*-------------------------------------------------------------------------------
.include ip/etal_adc.spice

* the supply: PWL 0 V until 1 us, up to VDDA at tr, down to vlo over 1 us from td, back up
* at td + 6 us over 1 us. Fast ramp: tr = 2 us, vlo = VDDA; slow: tr = 101 us; dip:
* tr = 2 us, td = 60 us, vlo = 0.5 V
.param tr = 2u
.param td = 60u
.param vlo = {vdd}
Vs s 0 pwl(0 0 1u 0 {tr} {vdd} {td} {vdd} {td + 1u} {vlo} {td + 6u} {vlo} {td + 7u} {vdd})
* a bench source with 100 Ohm of source resistance and 1 nF of rail decoupling (pad,
* package and the chip's decoupling: 100 ns, a tenth of the fastest edge here, which the
* rail still climbs in 1.1 us). With 100 pF the rise back from the dip stopped at typical
* on "timestep too small" (doc/failures/101-startup-bare-rail.md)
Rs s vdda 100
Cd vdda 0 1n
* the logic rail (for the level shifter) is up from the start; only VDDA ramps and dips
Vddd vddd 0 {vddd}

Xbias vdda 0 ib_b0 ib_c0 ib_r0 etal_bias
Vmb ib_b ib_b0 0
Vmc ib_c ib_c0 0
Vmr ib_r ib_r0 0
* loads: the blocks as in the channel (buffer in unity gain at 40 % of VDDA, ramp held in
* reset by its level shifter and the comparator zeroing there on the same rrst_h, as in
* etal_adc, trim bits low)
Ecm cm 0 vdda 0 0.4
Xbuf vdda 0 cm bout bout ib_b etal_buf
Xcmp vdda 0 cm cm cout ib_c rrst_h rrst_hb etal_cmp
Xlu_r vdda vddd 0 vddd rrst_h rrst_hb etal_lsu
Xramp vdda 0 vramp bout rrst_h rrst_hb 0 0 0 0 ib_r etal_ramp
Cload bout 0 4p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* fast ramp
save v(vdda) i(vmb) i(vmc) i(vmr) @n.xbias.xms3.nsg13_hv_nmos[ids]
tran 20n 100u 0 10n uic
wrdata fast_ramp.txt v(vdda) i(vmb) i(vmc) i(vmr)
meas tran i_ms3_fast_ramp avg @n.xbias.xms3.nsg13_hv_nmos[ids] from=95u to=100u
* slow ramp
setplot const
alterparam tr = 101u
alterparam td = 300u
reset
save v(vdda) i(vmb) i(vmc) i(vmr) @n.xbias.xms3.nsg13_hv_nmos[ids]
tran 20n 150u 0 10n uic
wrdata slow_ramp.txt v(vdda) i(vmb) i(vmc) i(vmr)
meas tran i_ms3_slow_ramp avg @n.xbias.xms3.nsg13_hv_nmos[ids] from=145u to=150u
* dip to 0.5 V at 60 us, back at 67 us
setplot const
alterparam tr = 2u
alterparam td = 60u
alterparam vlo = 0.5
reset
save v(vdda) i(vmb) i(vmc) i(vmr) @n.xbias.xms3.nsg13_hv_nmos[ids]
tran 20n 150u 0 10n uic
wrdata dip.txt v(vdda) i(vmb) i(vmc) i(vmr)
meas tran i_ms3_dip avg @n.xbias.xms3.nsg13_hv_nmos[ids] from=145u to=150u
.endc
.end
