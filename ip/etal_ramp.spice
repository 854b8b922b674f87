* etal_ramp: ramp generator. A wide-swing cascoded sg13_hv PMOS mirror with a 4-bit trim
*            charges C_R; an NMOS resets C_R; the comparator-side output sits on the buffer
*            (bal) while rrst is high and on C_R while the ramp runs (pre-balance, DR-5).
* Ports: vdda vssa (3.3 V); out: to the comparator's inp; bal: from the buffer output bout;
*        rrst_h / rrst_hb: reset (3.3 V levels, rrst_h = 1 resets C_R and balances);
*        trim_h3..trim_h0: trim code (3.3 V levels, 1 = on); ib: bias, 1 uA sunk by etal_bias.
* Budget: 5 uA: 1 uA bias, 0.46 to 0.8 uA ramp, 2 uA cascode bias, gate logic (no static).
* Slope: I_R/C_R, I_R = ib * (20 + code)/43 (code 0..15): 0.465 to 0.814 uA at ib = 1 uA,
*        steps of 1/(20 + code) = 5.0 % down to 2.9 % (DR-2: 5 % at most). Nominal
*        31.9 mV/us on 20 pF is 0.64 uA, near code 7.
.subckt etal_ramp vdda vssa out bal rrst_h rrst_hb trim_h3 trim_h2 trim_h1 trim_h0 ib
* ---- mirror. Unit PMOS: W = 2 um, L = 4 um (long for matching and low 1/f per unit of
* ---- current; IC about 0.5 at 23 nA a unit, so Vdsat stays near 0.1 V for headroom)
* -- input side: ib flows through the cascode MDC and the 43-unit master MD (a diode: its gate is the ib node)
XMD nd ib vdda vdda sg13_hv_pmos w=86u l=4u ng=43 as=14.6p ad=14.6p ps=130u pd=130u
XMDC ib g2 nd vdda sg13_hv_pmos w=86u l=1u ng=43 as=14.6p ad=14.6p ps=130u pd=130u
* -- output: 20 base units always on, plus 1, 2, 4, 8 units switched at their gates
XMO0 nx ib vdda vdda sg13_hv_pmos w=40u l=4u ng=20 as=6.8p ad=6.8p ps=61u pd=61u
XMT0 nx gt0 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMT1 nx gt1 vdda vdda sg13_hv_pmos w=4u l=4u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u
XMT2 nx gt2 vdda vdda sg13_hv_pmos w=8u l=4u ng=4 as=1.4p ad=1.4p ps=10.7u pd=10.7u
XMT3 nx gt3 vdda vdda sg13_hv_pmos w=16u l=4u ng=8 as=2.7p ad=2.7p ps=21u pd=21u
* -- output cascode: holds nx at nd's voltage (ratio accuracy) and lifts the output
* --   resistance so the ramp stays straight up to vdda - 0.27 V
XMOC cr g2 nx vdda sg13_hv_pmos w=40u l=1u ng=20 as=6.8p ad=6.8p ps=61u pd=61u
* ---- cascode bias g2: 2 uA (two copies of ib through MB1/MB2) into the diode MBD, whose small
* ---- W/L puts g2 about 0.15 V above ib's drop, so the mirror devices keep Vsd near 0.15 V
XMBN1 nb1 nb1 vssa vssa sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMBP1 nb1 ib vdda vdda sg13_hv_pmos w=86u l=4u ng=43 as=14.6p ad=14.6p ps=130u pd=130u
XMBN2 g2 nb1 vssa vssa sg13_hv_nmos w=4u l=4u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u
XMBD g2 g2 vdda vdda sg13_hv_pmos w=10u l=2u ng=2 as=1.7p ad=1.0p ps=11.8u pd=5.4u
* ---- trim gate switches: bit on -> gate on ib, the master gate (TG); bit off -> gate on vdda (PMOS pull-up)
Xinv0 vdda vssa trim_h0 tb0 etal_ramp_inv
Xinv1 vdda vssa trim_h1 tb1 etal_ramp_inv
Xinv2 vdda vssa trim_h2 tb2 etal_ramp_inv
Xinv3 vdda vssa trim_h3 tb3 etal_ramp_inv
XSN0 ib trim_h0 gt0 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSP0 ib tb0 gt0 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSU0 vdda trim_h0 gt0 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSN1 ib trim_h1 gt1 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSP1 ib tb1 gt1 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSU1 vdda trim_h1 gt1 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSN2 ib trim_h2 gt2 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSP2 ib tb2 gt2 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSU2 vdda trim_h2 gt2 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSN3 ib trim_h3 gt3 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSP3 ib tb3 gt3 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSU3 vdda trim_h3 gt3 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
* ---- C_R = 20 pF: four cap_cmim of 57.7 um square (1.5 fF/um2), top plates on cr
XCR1 cr vssa cap_cmim w=57.7u l=57.7u
XCR2 cr vssa cap_cmim w=57.7u l=57.7u
XCR3 cr vssa cap_cmim w=57.7u l=57.7u
XCR4 cr vssa cap_cmim w=57.7u l=57.7u
* ---- reset: W/L = 4/0.5 holds cr within 1 mV of vssa at 0.8 uA (Ron about 1 kOhm), and
* ---- discharges 20 pF from 2.7 V in well under the 1.5 us between frames
XMR cr rrst_h vssa vssa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
* ---- comparator-side switches, break before make (DR-5): balance TG (out to bal) while rrst
* ---- and its delayed copy are both high; ramp TG (out to cr) while both are low. The delay
* ---- (starved hv inverters on about 100 fF, some 50 ns) orders the edges
Xdl1 vdda vssa rrst_h rd1 etal_ramp_slowinv
Xdl2 vdda vssa rd1 rd2 etal_ramp_slowinv
* bal_on = rrst_h AND rd2 (NAND then inverter); ramp_on = NOT rrst_h AND NOT rd2 (NOR)
XNA1 nbal_b rrst_h na1 vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XNA2 na1 rd2 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPA1 nbal_b rrst_h vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPA2 nbal_b rd2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xinvb vdda vssa nbal_b bal_on etal_ramp_inv
XNO1 ramp_on rrst_h vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XNO2 ramp_on rd2 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPO1 no1 rrst_h vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XPO2 ramp_on rd2 no1 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xinvr vdda vssa ramp_on ramp_onb etal_ramp_inv
* -- the TGs pass no DC current (the comparator input is a gate). Balance TG: the comparator,
* --   balanced with inputs on bout and C_H, rings on its own kickback when its ramp input
* --   sees more than a few kOhm (3 kOhm held, 20 kOhm rang at 2.4 V); W = 3 um NMOS and 6 um
* --   PMOS keep it near 1.5 kOhm up to 2.73 V, where only the PMOS conducts. Its turn-off
* --   charge (about 15 fC) lands on C_R once: under 1 mV, nearly the same at every level
XTBN bal bal_on out vssa sg13_hv_nmos w=3u l=0.45u ng=1 as=1.0p ad=1.0p ps=6.7u pd=6.7u
XTBP bal nbal_b out vdda sg13_hv_pmos w=6u l=0.45u ng=2 as=1.0p ad=1.0p ps=7.4u pd=7.4u
* -- ramp TG: W = 1 um, L = 0.45 um; C_R (20 pF) sits behind it, so its resistance is no matter
XTRN cr ramp_on out vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XTRP cr ramp_onb out vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* -- estimated wire loads: C_R top plate run and the out run to the comparator
C_w_cr cr vssa 20f
C_w_out out vssa 15f
C_w_g1 ib vssa 30f
.ends etal_ramp

* hv inverter for the ramp's control logic (W/L = 1/0.45 and 2/0.45)
.subckt etal_ramp_inv vdda vssa a y
XN y a vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XP y a vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
.ends etal_ramp_inv

* starved hv inverter: L = 8 um devices on a 50 fF MIM give about 25 ns an edge
.subckt etal_ramp_slowinv vdda vssa a y
XN y a vssa vssa sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XP y a vdda vdda sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XC y vssa cap_cmim w=5.8u l=5.8u
.ends etal_ramp_slowinv
