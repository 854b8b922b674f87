*-------------------------------------------------------------------------------
* etal_adc.spice   analog top, the channel's blocks wired together
*-------------------------------------------------------------------------------
.subckt etal_adc vdda vssa vddd vin smp rrst tst trim3 trim2 trim1 trim0 cmp
Xbias vdda vssa ib_buf ib_cmp ib_ramp etal_bias
* level shifters up: 1.2 V controls to 3.3 V true and complement
Xlu_smp vdda vddd vssa smp smp_h smp_hb etal_lsu
Xlu_rrst vdda vddd vssa rrst rrst_h rrst_hb etal_lsu
Xlu_tst vdda vddd vssa tst tst_h tst_hb etal_lsu
Xlu_t3 vdda vddd vssa trim3 trim_h3 trim_hb3 etal_lsu
Xlu_t2 vdda vddd vssa trim2 trim_h2 trim_hb2 etal_lsu
Xlu_t1 vdda vddd vssa trim1 trim_h1 trim_hb1 etal_lsu
Xlu_t0 vdda vddd vssa trim0 trim_h0 trim_hb0 etal_lsu
* signal path
Xtmux vdda vssa vin bin tst_h tst_hb etal_tmux
Xbuf vdda vssa bin bout bout ib_buf etal_buf
Xsmp vdda vssa bout vhold smp_h smp_hb etal_smp
Xramp vdda vssa vramp bout rrst_h rrst_hb trim_h3 trim_h2 trim_h1 trim_h0 ib_ramp etal_ramp
* comparator: auto-zeroed while rrst is high; the channel converts bout as the
* comparator's S2 opens, 140 to 200 ns after rrst falls
Xcmp vdda vssa vramp vhold cmp_h ib_cmp rrst_h rrst_hb etal_cmp
* level shifter down: 3.3 V decision to 1.2 V
Xld_cmp vdda vddd vssa cmp_h cmp etal_lsd
.ends etal_adc
