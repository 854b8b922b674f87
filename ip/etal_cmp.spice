*-------------------------------------------------------------------------------
* etal_cmp.spice   two-stage continuous-time comparator, rail-to-rail input
*-------------------------------------------------------------------------------
.subckt etal_cmp vdda vssa inp inn out ib
* bias: diode on ib (5 uA); all PMOS sources mirror from it at L = 2 um
XMPB ib ib vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* NMOS bias: 5 uA into a diode (vbn)
XMPN vbn ib vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMNB vbn vbn vssa vssa sg13_hv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* NMOS cascode bias: 2 uA into a long diode, Vgs about Vgs(MN5) + 0.3 V
XMPC vcn ib vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMNC vcn vcn vssa vssa sg13_hv_nmos w=1u l=8u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* PMOS cascode bias: 2 uA from a long diode, Vsg about Vsg(MP5) + 0.3 V
XMNP vcp vbn vssa vssa sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMPP vcp vcp vdda vdda sg13_hv_pmos w=1u l=6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* NMOS input pair: 200 um2 each (DR-4), weak inversion at 4 uA a side, tail 8 uA
XMN0 tn vbn vssa vssa sg13_hv_nmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMN1 f1 inp tn vssa sg13_hv_nmos w=200u l=1u ng=10 as=60p ad=60p ps=400.6u pd=400.6u
XMN2 f2 inn tn vssa sg13_hv_nmos w=200u l=1u ng=10 as=60p ad=60p ps=400.6u pd=400.6u
* PMOS input pair: 100 um2 each (DR-4), tail 10 uA (2 x ib): below about 0.5 V it is alone
* and the delay is longest there; 10 uA rather than 8 takes 2.5 ns off the worst delay at
* ff, 85 C, VDDA 3.0 V (58.8 to 56.3 ns)
XMP0 tp ib vdda vdda sg13_hv_pmos w=20u l=2u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
XMP1 g1 inp tp vdda sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=200.6u pd=200.6u
XMP2 g2 inn tp vdda sg13_hv_pmos w=100u l=1u ng=10 as=30p ad=30p ps=200.6u pd=200.6u
* summing stage: top sources 10 uA each (more than the NMOS tail, so a cascode never starves)
XMP3 f1 ib vdda vdda sg13_hv_pmos w=20u l=2u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
XMP4 f2 ib vdda vdda sg13_hv_pmos w=20u l=2u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
XMP5 o1 vcp f1 vdda sg13_hv_pmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMP6 o2 vcp f2 vdda sg13_hv_pmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMN5 o1 vcn g1 vssa sg13_hv_nmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMN6 o2 vcn g2 vssa sg13_hv_nmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* bottom mirror, gate on o1: turns the two sides' difference into current at o2
XMN3 g1 o1 vssa vssa sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMN4 g2 o1 vssa vssa sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* load: R_L from o2 to o1; the mirror halves it, gain = (gmn + gmp) R_L / 2
XRL o1 o2 vssa rppd w=0.5u l=400u b=0
* gain stage: PMOS pair on o2 / o1, tail 6 uA, NMOS mirror; x rises when inp > inn.
* R_2 from x to d2 holds its gain near 20 (gm2 R_2 / 2), so x stays linear within
* +-30 mV of o2 - o1 and never slews from a rail at the crossing
XMP7 t2 ib vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
XMP8 d2 o2 t2 vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMP9 x o1 t2 vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMN7 d2 d2 vssa vssa sg13_hv_nmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XMN8 x d2 vssa vssa sg13_hv_nmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XR2 d2 x vssa rppd w=0.5u l=960u b=0
* common-source stage: 5 uA load; MN9 at the density of MN7/MN8 (5/3 of their W for 5 uA
* against 3 uA) so that it trips where the gain stage is balanced
XMP10 y ib vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMN9 y x vssa vssa sg13_hv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* output inverter, current-limited to about 10 uA each way (pre-balance draw near mid-rail)
XMP11 s1 ib vdda vdda sg13_hv_pmos w=20u l=2u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
XMP12 out y s1 vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMN11 out y s2 vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN10 s2 vbn vssa vssa sg13_hv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* cascode bias decoupling: 0.94 pF of cap_cmim (25 um square) from vcp to vdda and from vcn
* to vssa. Without them the cascodes' gate-drain capacitance carries the output's edges onto
* vcp (116 mV pp) and vcn, the folded nodes f1/f2 follow together (90 mV), and the input
* devices' gate capacitance puts that on vramp and vhold unequally (vramp behind the balance
* switch, vhold on C_H): balanced at 2.3 to 2.5 V the comparator oscillated at about
* 18 MHz. With them the bias lines move under 0.3 mV (doc/failures/302)
XCDP vcp vdda cap_cmim w=25u l=25u
XCDN vcn vssa cap_cmim w=25u l=25u
* estimated wire loads
C_w_o2 o2 vssa 5f
C_w_out out vssa 5f
.ends etal_cmp
