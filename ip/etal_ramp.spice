*-------------------------------------------------------------------------------
* etal_ramp.spice   trimmed ramp source onto C_R, reset and balance
*-------------------------------------------------------------------------------
.subckt etal_ramp vdda vssa out bal rrst_h rrst_hb trim_h3 trim_h2 trim_h1 trim_h0 ib

* trim: I_R = ib * (71 + 2k) / (150 - 3k), k = 0..15. A code adds 2 um of output and takes
* 3 um from the master, so each step is 4.8 to 4.9 % and the range 0.47 to 0.96 ib (2.03:1).
* The slope at one code spans 1.85:1 over the crossings; this ratio, centred on them, leaves
* codes 0 and 15 to spare at both ends, where a linear 20 + k trim ran out at 1.75:1.

* master diode, cascoded: unit 3u/4u, 150 um at code 0
XMD   nd   ib   vdda vdda sg13_hv_pmos w=105u l=4u ng=35 as=17.9p ad=17.9p ps=158u pd=158u
XMM0  nd   gm0  vdda vdda sg13_hv_pmos w=3u   l=4u ng=1  as=1.0p  ad=1.0p  ps=6.7u pd=6.7u
XMM1  nd   gm1  vdda vdda sg13_hv_pmos w=6u   l=4u ng=2  as=1.0p  ad=1.0p  ps=9.7u pd=9.7u
XMM2  nd   gm2  vdda vdda sg13_hv_pmos w=12u  l=4u ng=4  as=2.0p  ad=2.0p  ps=19u  pd=19u
XMM3  nd   gm3  vdda vdda sg13_hv_pmos w=24u  l=4u ng=8  as=4.1p  ad=4.1p  ps=37u  pd=37u
XMDC  ib   g2   nd   vdda sg13_hv_pmos w=86u  l=1u ng=43 as=14.6p ad=14.6p ps=130u pd=130u

* output: unit 2u/4u, 71 um at code 0; L = 4 um for matching and low 1/f. The odd 1 um
* finger puts the range's centre 1.4 % lower, between the crossings' ends
XMO0  nx   ib   vdda vdda sg13_hv_pmos w=70u  l=4u ng=35 as=11.9p ad=11.9p ps=106u pd=106u
XMOA  nx   ib   vdda vdda sg13_hv_pmos w=1u   l=4u ng=1  as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMT0  nx   gt0  vdda vdda sg13_hv_pmos w=2u   l=4u ng=1  as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMT1  nx   gt1  vdda vdda sg13_hv_pmos w=4u   l=4u ng=2  as=0.68p ad=0.68p ps=5.4u pd=5.4u
XMT2  nx   gt2  vdda vdda sg13_hv_pmos w=8u   l=4u ng=4  as=1.4p  ad=1.4p  ps=10.7u pd=10.7u
XMT3  nx   gt3  vdda vdda sg13_hv_pmos w=16u  l=4u ng=8  as=2.7p  ad=2.7p  ps=21u  pd=21u
* output cascode, 48 um: at 0.97 uA the density of the old 40 um at 0.81 uA, so the ramp
* stays straight to vdda - 0.27 V
XMOC  cr   g2   nx   vdda sg13_hv_pmos w=48u  l=1u ng=24 as=8.2p  ad=8.2p  ps=73u  pd=73u

* cascode bias g2: two copies of the master current into the diode MBD, which sits 0.15 V
* above ib's drop. MBP1 is the master at code 7, so g2 follows the master's density
XMBN1 nb1  nb1  vssa vssa sg13_hv_nmos w=2u   l=4u ng=1  as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMBP1 nb1  ib   vdda vdda sg13_hv_pmos w=129u l=4u ng=43 as=21.9p ad=21.9p ps=195u pd=195u
XMBN2 g2   nb1  vssa vssa sg13_hv_nmos w=4u   l=4u ng=2  as=0.68p ad=0.68p ps=5.4u pd=5.4u
XMBD  g2   g2   vdda vdda sg13_hv_pmos w=10u  l=2u ng=2  as=1.7p  ad=1.0p  ps=11.8u pd=5.4u

* trim gates: bit on puts the output unit's gate on ib and the master unit's on vdda
Xinv0 vdda vssa trim_h0 tb0 etal_ramp_inv
Xinv1 vdda vssa trim_h1 tb1 etal_ramp_inv
Xinv2 vdda vssa trim_h2 tb2 etal_ramp_inv
Xinv3 vdda vssa trim_h3 tb3 etal_ramp_inv
XSN0  ib   trim_h0 gt0 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSP0  ib   tb0  gt0  vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSU0  vdda trim_h0 gt0 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMN0 ib   tb0  gm0  vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMP0 ib   trim_h0 gm0 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMU0 vdda tb0  gm0  vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSN1  ib   trim_h1 gt1 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSP1  ib   tb1  gt1  vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSU1  vdda trim_h1 gt1 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMN1 ib   tb1  gm1  vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMP1 ib   trim_h1 gm1 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMU1 vdda tb1  gm1  vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSN2  ib   trim_h2 gt2 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSP2  ib   tb2  gt2  vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSU2  vdda trim_h2 gt2 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMN2 ib   tb2  gm2  vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMP2 ib   trim_h2 gm2 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMU2 vdda tb2  gm2  vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSN3  ib   trim_h3 gt3 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSP3  ib   tb3  gt3  vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSU3  vdda trim_h3 gt3 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMN3 ib   tb3  gm3  vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMP3 ib   trim_h3 gm3 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSMU3 vdda tb3  gm3  vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* C_R = 20 pF: four cap_cmim 57.7 um square (1.5 fF/um2)
XCR1  cr   vssa cap_cmim w=57.7u l=57.7u
XCR2  cr   vssa cap_cmim w=57.7u l=57.7u
XCR3  cr   vssa cap_cmim w=57.7u l=57.7u
XCR4  cr   vssa cap_cmim w=57.7u l=57.7u

* reset: 4/0.5, about 1 kOhm, holds cr within 1 mV at 0.96 uA and empties C_R from 2.7 V well
* inside the 1.5 us between frames
XMR   cr   rrst_h vssa vssa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u

* break-before-make order (DR-5) behind the comparator's auto-zero: on the falling edge of
* rrst_h the comparator's S1 opens at once and its S2 after two long inverters (140 to 200 ns,
* the same cells); the balance switch opens after three (about 100 ns after S2), the ramp
* switch after a fourth, short one. On the rising edge the ramp switch opens at once and the
* balance switch closes three long delays later
Xdl1  vdda vssa rrst_h rd1 etal_ramp_longinv
Xdl2  vdda vssa rd1 rd2 etal_ramp_longinv
Xdl3  vdda vssa rd2 rd3 etal_ramp_longinv
Xdl4  vdda vssa rd3 rd4 etal_ramp_slowinv

* bal_on = NOT rd3
Xinvb vdda vssa rd3 bal_on etal_ramp_inv
Xinvn vdda vssa bal_on nbal_b etal_ramp_inv

* ramp_on = NOT rrst_h AND NOT rd4
XNO1  ramp_on rrst_h vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XNO2  ramp_on rd4    vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPO1  no1     rrst_h vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XPO2  ramp_on rd4    no1  vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xinvr vdda vssa ramp_on ramp_onb etal_ramp_inv

* balance switch: the balanced comparator rings on its own kickback when its ramp input sees
* more than a few kOhm (failure 004), so 3u NMOS and 6u PMOS keep about 1.5 kOhm to 2.73 V.
* A 1u NMOS (the PMOS carrying the path above |Vtp|) left the crossing-time bend at fast as it
* was (failure 203), so the NMOS stays at 3u
XTBN  bal  bal_on out vssa sg13_hv_nmos w=3u l=0.45u ng=1 as=1.0p ad=1.0p ps=6.7u pd=6.7u
XTBP  bal  nbal_b out vdda sg13_hv_pmos w=6u l=0.45u ng=2 as=1.0p ad=1.0p ps=7.4u pd=7.4u

* ramp switch: C_R behind it, so its resistance does not matter
XTRN  cr   ramp_on  out vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XTRP  cr   ramp_onb out vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* wire loads, until drawn
C_w_cr  cr   vssa 20f
C_w_out out  vssa 15f
C_w_g1  ib   vssa 30f
.ends etal_ramp

* hv inverter, 1/0.45 and 2/0.45
.subckt etal_ramp_inv vdda vssa a y
XN y a vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XP y a vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
.ends etal_ramp_inv

* starved hv inverter: L = 8 um on a 50 fF MIM, 10 to 14 ns falling into a fast gate
.subckt etal_ramp_slowinv vdda vssa a y
XN y a vssa vssa sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XP y a vdda vdda sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XC y vssa cap_cmim w=5.8u l=5.8u
.ends etal_ramp_slowinv

* long starved hv inverter, as etal_cmp_longinv: L = 8 um on a 0.4 pF MIM
.subckt etal_ramp_longinv vdda vssa a y
XN y a vssa vssa sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XP y a vdda vdda sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XC y vssa cap_cmim w=16.4u l=16.4u
.ends etal_ramp_longinv
