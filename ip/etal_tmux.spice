* etal_tmux: input selector and test divider (use case 3, DR-11).
* Ports: vdda vssa (3.3 V); vin: the external input; out: to the buffer input bin;
*        tst_h / tst_hb: test mode (3.3 V levels from etal_lsu, tst_h = 1 selects the divider).
* Budget: no current outside test mode; 15 uA in test mode (2 x 110 kOhm across 3.3 V).
* The divider's midpoint must lie within 1 LSB (2.49 mV) of VDDA/2 with its switches (DR-11):
* each arm has the same transmission gate, and both gates sit at the midpoint's voltage, so
* their on-resistances are equal and cancel; the resistors are two equal rppd of 1 um width.
.subckt etal_tmux vdda vssa vin out tst_h tst_hb
* -- selector TG for the external input: on when tst_h = 0. W = 2/4 um keeps Ron under 10 kOhm
* --   from 0 to 2.8 V; it drives only the buffer's input gates
XSIN vin tst_hb out vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSIP vin tst_h out vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
* -- selector TG for the divider midpoint: on when tst_h = 1
XSMN mid tst_h out vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSMP mid tst_hb out vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
* -- divider: vdda - RT - TGa - mid - TGb - RB - vssa. 110 kOhm an arm: 423 squares of rppd,
* --   1 um wide (matching), folded in 8 runs of 52.9 um
XRT vdda nt vssa rppd w=1u l=52.9u b=7
XRB nb vssa vssa rppd w=1u l=52.9u b=7
* -- matched arm switches: identical TGs, both at about VDDA/2, on in test mode only
XTAN nt tst_h mid vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XTAP nt tst_hb mid vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XTBN mid tst_h nb vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XTBP mid tst_hb nb vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
* -- estimated wire loads: pad-side input run and the run to the buffer
C_w_vin vin vssa 30f
C_w_out out vssa 15f
.ends etal_tmux
