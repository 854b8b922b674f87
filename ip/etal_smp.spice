*-------------------------------------------------------------------------------
* etal_smp.spice   track-and-hold onto the hold capacitor
*-------------------------------------------------------------------------------
.subckt etal_smp vdda vssa in out smp_h smp_hb
* transmission gate: W = 1 um, L = 0.45 um (the hv minimum). Ron under 20 kOhm over
* 0.1 to 2.5 V, so R*C_H = 80 ns, far below the 15.6 us tracking window; the small gate
* (0.45 um2 each) keeps the hold pedestal near 1 mV, mostly a constant offset
XMN in smp_h out vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP in smp_hb out vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hold capacitor: 4 pF of cap_cmim at 1.5 fF/um2, 51.6 um square; top plate (PLUS) on out
XCH out vssa cap_cmim w=51.6u l=51.6u
* estimated wire loads: buffer-to-switch and switch-to-comparator runs of about 100 um
C_w_in in vssa 10f
C_w_out out vssa 10f
.ends etal_smp
