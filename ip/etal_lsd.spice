*-------------------------------------------------------------------------------
* etal_lsd.spice   level shifter, 3.3 V comparator output to 1.2 V
*-------------------------------------------------------------------------------
.subckt etal_lsd vdda vddd vss in out
* hv inverter on VDDA, long and narrow: W/L = 0.3u/12u (NMOS) and 0.3u/6u (PMOS) limit the
* through current near its trip point (both stages: 1.6 to 4.5 uA peak); it drives only
* the next gate (a few fF), so the delay stays 7 to 10 ns (lsu bench)
XM1 x in vss vss sg13_hv_nmos w=0.3u l=12u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM2 x in vdda vdda sg13_hv_pmos w=0.3u l=6u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* hv-gate inverter on VDDD: thick gates take the 3.3 V swing of x; the PMOS (source at
* VDDD) is off for x above about VDDD - 0.6 V, so a mid-rail x draws no current here;
* L = 0.6u / 0.5u keeps this stage's own through current small while x passes by
XM3 out x vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 out x vddd vddd sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* estimated wire loads: local node, and a 100 um run to the synchroniser flop
C_w_x x vss 2f
C_w_out out vss 10f
.ends etal_lsd
