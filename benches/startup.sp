etal startup: self-biased reference settling after power-up, fast and slow ramps and a dip
* How: the reference, loaded by the blocks it feeds (the buffer, the comparator and the ramp,
* through their own ib diodes), sees three supplies in three transients of one run (DR-9):
* a 1 us ramp from 0 V, a 100 us ramp from 0 V, and a dip from VDDA to 0.5 V for 5 us and
* back. A 0 V source in each bias line reads its current. The post (etal.startup) gives the
* time from VDDA's last rise through 90 % until every bias current stays within 1 % of its
* final value, and gives it only when each final current lies within 0.5x to 2x of its
* typical value (5, 5 and 1 uA): a dead reference or a start-up that never turns off fails.
* The logic rail is up from the start and the ramp is held in reset through its etal_lsu.
* The deck prints the start-up device's current (MS3, nc to na) averaged over the last 5 us of
* each record: once the loop runs MS2 holds MS3's gate at vssa and it must carry nothing.
* One transient a supply, with steps of 10 ns at most: three copies side by side in one
* transient, or steps of 50 ns, stopped on "timestep too small" near VDDA = 1.4 V at one corner
* or another (doc/failures/101-startup-bare-rail.md).
.include ip/etal_adc.spice

* -- the supply: PWL 0 V until 1 us, up to VDDA at tr, down to vlo over 1 us from td, back up
* --   at td + 6 us over 1 us. Fast ramp: tr = 2 us, vlo = VDDA; slow: tr = 101 us; dip:
* --   tr = 2 us, td = 60 us, vlo = 0.5 V
.param tr = 2u
.param td = 60u
.param vlo = {vdd}
Vs s 0 pwl(0 0 1u 0 {tr} {vdd} {td} {vdd} {td + 1u} {vlo} {td + 6u} {vlo} {td + 7u} {vdd})
* -- a bench source with 100 Ohm of source resistance and 1 nF of rail decoupling (pad,
* --   package and the chip's decoupling: 100 ns, a tenth of the fastest edge here, which the
* --   rail still climbs in 1.1 us). With 100 pF the rise back from the dip stopped at typical
* --   on "timestep too small" (doc/failures/101-startup-bare-rail.md)
Rs s vdda 100
Cd vdda 0 1n
* -- the logic rail (for the level shifter) is up from the start; only VDDA ramps and dips
Vddd vddd 0 {vddd}

Xbias vdda 0 ib_b0 ib_c0 ib_r0 etal_bias
Vmb ib_b ib_b0 0
Vmc ib_c ib_c0 0
Vmr ib_r ib_r0 0
* -- loads: the blocks as in the channel (buffer in unity gain at 40 % of VDDA, comparator
* --   balanced there, ramp held in reset by its level shifter, as in etal_adc, trim bits low)
Ecm cm 0 vdda 0 0.4
Xbuf vdda 0 cm bout bout ib_b etal_buf
Xcmp vdda 0 cm cm cout ib_c etal_cmp
Xlu_r vdda vddd 0 vddd rrst_h rrst_hb etal_lsu
Xramp vdda 0 vramp bout rrst_h rrst_hb 0 0 0 0 ib_r etal_ramp
Cload bout 0 4p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* -- fast ramp
save v(vdda) i(vmb) i(vmc) i(vmr) @n.xbias.xms3.nsg13_hv_nmos[ids]
tran 20n 100u 0 10n uic
wrdata fast_ramp.txt v(vdda) i(vmb) i(vmc) i(vmr)
meas tran i_ms3_fast_ramp avg @n.xbias.xms3.nsg13_hv_nmos[ids] from=95u to=100u
* -- slow ramp
setplot const
alterparam tr = 101u
alterparam td = 300u
reset
save v(vdda) i(vmb) i(vmc) i(vmr) @n.xbias.xms3.nsg13_hv_nmos[ids]
tran 20n 150u 0 10n uic
wrdata slow_ramp.txt v(vdda) i(vmb) i(vmc) i(vmr)
meas tran i_ms3_slow_ramp avg @n.xbias.xms3.nsg13_hv_nmos[ids] from=145u to=150u
* -- dip to 0.5 V at 60 us, back at 67 us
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
