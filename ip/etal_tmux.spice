*-------------------------------------------------------------------------------
* etal_tmux.spice   input selector and mid-supply test divider
*-------------------------------------------------------------------------------
.subckt etal_tmux vdda vssa vin out tst_h tst_hb
* selector TG for the external input: on when tst_h = 0. W = 2/4 um keeps Ron under 10 kOhm
* from 0 to 2.8 V; it drives only the buffer's input gates
XSIN vin tst_hb out vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSIP vin tst_h out vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
* selector TG for the divider midpoint: on when tst_h = 1
XSMN mid tst_h out vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSMP mid tst_hb out vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
* divider: vdda - RT - TGa - mid - TGb - RB - vssa. 110 kOhm an arm: 423 squares of rppd,
* 1 um wide (matching), folded in 8 runs of 52.9 um
XRT vdda nt vssa rppd w=1u l=52.9u b=7
XRB nb vssa vssa rppd w=1u l=52.9u b=7
* matched arm switches: identical TGs, both at about VDDA/2, on in test mode only
XTAN nt tst_h mid vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XTAP nt tst_hb mid vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XTBN mid tst_h nb vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XTBP mid tst_hb nb vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
* estimated wire loads: pad-side input run and the run to the buffer
C_w_vin vin vssa 30f
C_w_out out vssa 15f
.ends etal_tmux
