*-------------------------------------------------------------------------------
* etal_cmp.spice   auto-zeroed continuous-time comparator, rail-to-rail input
*-------------------------------------------------------------------------------
.subckt etal_cmp vdda vssa inp inn out ib az_h az_hb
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
* output inverter's own bias: 2 uA into a PMOS diode (ibo). The inverter's edges kick this
* line instead of ib, which feeds the first stage and XMP10 (doc/failures/503, 506)
XMNO ibo vbn vssa vssa sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMPBO ibo ibo vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* NMOS input pair: 200 um2 each (DR-4), weak inversion at 4 uA a side, tail 8 uA
XMN0 tn vbn vssa vssa sg13_hv_nmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMN1 f1 inp tn vssa sg13_hv_nmos w=200u l=1u ng=10 as=60p ad=60p ps=400.6u pd=400.6u
XMN2 f2 inn tn vssa sg13_hv_nmos w=200u l=1u ng=10 as=60p ad=60p ps=400.6u pd=400.6u
* PMOS input pair: 100 um2 each (DR-4), tail 10 uA (2 x ib): below about 0.5 V it is alone
* and the delay is longest there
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
* bottom mirror, gate on o1: 4u/2u; a larger mirror made this stage unstable on its own
* (doc/failures/503)
XMN3 g1 o1 vssa vssa sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMN4 g2 o1 vssa vssa sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* load: R_L from o2 to o1; gain A1 = 9 to 25 over the input range
XRL o1 o2 vssa rppd w=0.5u l=400u b=0

* stage-1 storage: 0.3 pF each, bottom plate on o1 / o2. While az_h is high a1 and a2 sit on
* vr2, so the gain stage sees no difference and each capacitor holds its side's level
XCS1A a1 o1 cap_cmim w=14.1u l=14.1u
XCS1B a2 o2 cap_cmim w=14.1u l=14.1u
* S1: equal NMOS to vr2, not to o1, so that both sides see the same impedance when they open;
* half-size dummies on az_hb take back most of their channel charge
XS1A a1 az_h vr2 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XS1B a2 az_h vr2 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XD1A a1 az_hb a1 vssa sg13_hv_nmos w=0.25u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XD1B a2 az_hb a2 vssa sg13_hv_nmos w=0.25u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* vr2: 2 uA into a diode near XMN3's density, 0.89 V at typ, 50 to 130 mV under o1
XMPR vr2 ib vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMNR vr2 vr2 vssa vssa sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* gain stage: PMOS pair on a2 / a1, tail 14 uA, as x slews into C_S2 in series with x3 at the
* crossing (doc/failures/508), NMOS mirror; x rises when inp > inn. R_2 from x to d2 keeps x
* linear near the trip
XMP7 t2 ib vdda vdda sg13_hv_pmos w=28u l=2u ng=1 as=8.4p ad=8.4p ps=56.6u pd=56.6u
XMP8 d2 a2 t2 vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMP9 x a1 t2 vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMN7 d2 d2 vssa vssa sg13_hv_nmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XMN8 x d2 vssa vssa sg13_hv_nmos w=3u l=1u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XR2 d2 x vssa rppd w=0.5u l=960u b=0

* stage-2 storage: 0.3 pF, bottom plate on x. While S2 is closed XMN9 is a diode at its
* 5 uA, so C_S2 holds x minus stage 3's trip with every offset ahead of it
XCS2 x3 x cap_cmim w=14.1u l=14.1u
XS2 x3 azd y vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XD2 x3 azdb x3 vssa sg13_hv_nmos w=0.25u l=0.45u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* S2 opens 140 to 200 ns after S1: the stage-2 loop (x into C_S2) stores S1's step before it
* opens. Two long starved inverters, as etal_ramp's, whose chain opens the balance switch
* some 100 ns later. The dummy turns on after S2 turns off (azdb follows azd)
Xdz1 vdda vssa az_h azl1 etal_cmp_longinv
Xdz2 vdda vssa azl1 azl2 etal_cmp_longinv
Xdai vdda vssa azl2 azdn etal_cmp_inv
Xdad vdda vssa azdn azd etal_cmp_inv
Xdab vdda vssa azd azdb etal_cmp_inv

* common-source stage: 5 uA load from ib
XMP10 y ib vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMN9 y x3 vssa vssa sg13_hv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* output inverter: pull-up limited to 10 uA by XMP11; XMN11 2u/0.45u at 10 uA trips within
* 20 mV of XMN9's diode level at every corner, where y sits while zeroing
XMP11 s1 ibo vdda vdda sg13_hv_pmos w=20u l=2u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
XMP12 out y s1 vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMN11 out y vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* cascode bias decoupling: 0.94 pF of cap_cmim from vcp to vdda and from vcn to vssa
* (doc/failures/302)
XCDP vcp vdda cap_cmim w=25u l=25u
XCDN vcn vssa cap_cmim w=25u l=25u
.ends etal_cmp

* hv inverter, 1/0.45 and 2/0.45
.subckt etal_cmp_inv vdda vssa a y
XN y a vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XP y a vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
.ends etal_cmp_inv

* long starved hv inverter: L = 8 um on a 0.4 pF MIM, 40 to 50 ns falling, 90 to 125 ns rising
.subckt etal_cmp_longinv vdda vssa a y
XN y a vssa vssa sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XP y a vdda vdda sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XC y vssa cap_cmim w=16.4u l=16.4u
.ends etal_cmp_longinv
