*-------------------------------------------------------------------------------
* etal_buf.spice   gm-regulated rail-to-rail unity-gain buffer
*-------------------------------------------------------------------------------
.subckt etal_buf vdda vssa inp inn out ib
* bias: ib ends in a diode-connected PMOS; units of 2.5 uA (PMOS w=40u l=2u, 0.125 uA/sq:
* IC near 3, Vsd,sat about 0.15 V so the tails keep saturation 0.25 V below vdda)
XMB ib ib vdda vdda sg13_hv_pmos w=80u l=2u ng=2 as=27.2p ad=27.2p ps=161.36u pd=161.36u
XMB1 nb ib vdda vdda sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
* NMOS unit diode (w=32u l=2u, 0.16 uA/sq: Vds,sat about 0.12 V at typical)
XMNB nb nb vssa vssa sg13_hv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* tail sources, It = 2.5 uA each
XMPT ptail ib vdda vdda sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMNT ntail nb vssa vssa sg13_hv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* PMOS input pair in its own n-well (bulk on ptail: no body effect). (W/L)p = 2.5 = 5 x (W/L)n:
* at 1.3 V, typical, both pairs then sit at the same gm/Id (8.1 /V, op); 1.25 uA per device
* is 0.5 uA/sq; 160 um2 of gate per device for offset matching (DR-4: 100 um2 at least)
XMP1 fnr inp ptail ptail sg13_hv_pmos w=20u l=8u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMP2 fnl inn ptail ptail sg13_hv_pmos w=20u l=8u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* NMOS input pair: W/L = 0.5 at 1.25 uA is 2.5 uA/sq; 200 um2 of gate per device (DR-4)
XMN1 fpr inp ntail vssa sg13_hv_nmos w=10u l=20u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2 fpl inn ntail vssa sg13_hv_nmos w=10u l=20u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* PMOS pair's current switch (same density at It as a pair device at It/2): at high CM it takes
* the PMOS tail into the 1:3 NMOS mirror, which adds 3 It to the NMOS tail
XMSP nsx vrefp ptail ptail sg13_hv_pmos w=40u l=8u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
* limiter: XMLN, a copy of the mirror diode on a two-diode stack of 1.3 It (vln), passes at
* most 1.3 It into the mirror. Without it the two switches and 1:3 mirrors close a loop of
* gain 9: at power-up with 2.5 V in (ss, 0 C, 3.6 V) both switches came on, the NMOS tail
* outgrew the 15 uA top sources, the NMOS pair's drains collapsed and the buffer held its
* output at 2.93 V. In use a switch carries It at most, so the limiter sits in triode
XMLN nsx vln nsw vssa sg13_hv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMNM1 nsw nsw vssa vssa sg13_hv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMLNS vln ib vdda vdda sg13_hv_pmos w=52u l=2u ng=1 as=17.7p ad=17.7p ps=104.7u pd=104.7u
XMLN2 vln vln vlm vssa sg13_hv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMLN1 vlm vlm vssa vssa sg13_hv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMNM3 ntail nsw vssa vssa sg13_hv_nmos w=96u l=2u ng=3 as=32.64p ad=32.64p ps=194.04u pd=194.04u
* NMOS pair's current switch: at low CM it takes the NMOS tail into the 1:3 PMOS mirror,
* which adds 3 It to the PMOS tail
XMSN psx vrefn ntail vssa sg13_hv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* limiter: XMLP, a copy of the mirror diode on a two-diode stack of 1.3 It (vlp), the same
* for the PMOS mirror
XMLP psx vlp psw vdda sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMPM1 psw psw vdda vdda sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMLPS vlp nb vssa vssa sg13_hv_nmos w=41.6u l=2u ng=1 as=14.1p ad=14.1p ps=84.4u pd=84.4u
XMLP2 vlp vlp vlq vdda sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMLP1 vlq vlq vdda vdda sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMPM3 ptail psw vdda vdda sg13_hv_pmos w=120u l=2u ng=3 as=40.8p ad=40.8p ps=242.04u pd=242.04u
* replica Vgs stacks for the switch gates: vrefp = vdda - I R - |Vgs(switch copy, It)|, so that
* with the whole tail in the switch ptail sits I R = 0.25 V below vdda (tail still saturated);
* vrefn = Vgs(switch copy, It, bulk on vssa like the pair) + I R, ntail then 0.25 V above vssa
XRP vdda xp vssa rppd w=0.5u l=190u b=0
XMRP vrefp vrefp xp xp sg13_hv_pmos w=40u l=8u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
XMRPS vrefp nb vssa vssa sg13_hv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMRNS vrefn ib vdda vdda sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMRN vrefn vrefn xn vssa sg13_hv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XRN xn vssa vssa rppd w=0.5u l=190u b=0
* cascode biases: a long diode at high density (12.5 and 20 uA/sq) leaves about 0.35 V across
* the folded cascode's current sources; XRCN (80 kOhm, 0.2 V at 2.5 uA) lifts vcn by the
* sinks' degeneration drop, so fnl/fnr sit near 0.6 V and XMN3/4 stay saturated at 20 uA
XMCPB vcp vcp vdda vdda sg13_hv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCPS vcp nb vssa vssa sg13_hv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMCNS vcn ib vdda vdda sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMCNB vcn vcn scn vssa sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRCN scn vssa vssa rppd w=0.5u l=156u b=0
* gate bias of the top current sources (0.5 uA/sq: Vsd,sat near 0.2 V, lower gm than the
* tail units, for noise); L = 4 um as the sources it feeds
XMTB pbt pbt vdda vdda sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMTBS pbt nb vssa vssa sg13_hv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* folded-cascode summing: 15 uA top sources take the NMOS pair's drains (up to 10 uA at slew),
* the bottom wide-swing cascode mirror takes the PMOS pair's; o1 is the high-gain node.
* The sources' and sinks' mismatch, divided by the input gm (about 20 uS against their
* 150 uS), sets the offset; it follows the input gm over the range, and that change is
* conversion error (DR-4). Top: L = 4 um at the old 0.5 uA/sq, four times the gate area for
* half the mismatch at the same gm. They take no degeneration: at fast o1 sits only 0.2 V
* below fpr, and XMPC4 needs that to stay saturated
XMP3 fpl pbt vdda vdda sg13_hv_pmos w=120u l=4u ng=12 as=40.8p ad=40.8p ps=248.16u pd=248.16u
XMP4 fpr pbt vdda vdda sg13_hv_pmos w=120u l=4u ng=12 as=40.8p ad=40.8p ps=248.16u pd=248.16u
XMPC3 d1 vcp fpl vdda sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMPC4 o1 vcp fpr vdda sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMNC3 d1 vcn fnl vssa sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMNC4 o1 vcn fnr vssa sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* bottom sinks degenerated by 13 kOhm of rppd (2u x 100u, 0.11 % sigma): their mismatch
* current falls to dVt / (R + 1/gm), a third of dVt * gm, and so does their noise current;
* the drop is 0.2 V at 15 uA, 0.26 V at 20 uA (low input)
XMN3 fnl d1 sn3 vssa sg13_hv_nmos w=32u l=4u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u
XMN4 fnr d1 sn4 vssa sg13_hv_nmos w=32u l=4u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u
XRN3 sn3 vssa vssa rppd w=2u l=100u b=0
XRN4 sn4 vssa vssa rppd w=2u l=100u b=0
* class-A output: PMOS common source (15 to 17 uA, 0.6 uA/sq, gm near 0.14 mS, pole gm/C_H
* near 5.5 MHz), NMOS sink of 6 units (w=192u: Vds,sat near 0.12 V, so out reaches 0.1 V)
XMO out o1 vdda vdda sg13_hv_pmos w=25u l=1u ng=5 as=8.5p ad=8.5p ps=53.4u pd=53.4u
XMOS out nb vssa vssa sg13_hv_nmos w=192u l=2u ng=6 as=65.28p ad=65.28p ps=388.08u pd=388.08u
* Miller compensation: C_c = 5.5 pF (60.5 um square of cap_cmim) sets GBW = gm1 / (2 pi C_c);
* rppd nulling resistor R_z = 6.7 kOhm, near 1/gm of the output device, removes the
* right-half-plane zero
XRZ o1 oz vssa rppd w=1u l=26u b=0
* top plate (first) on oz, bottom plate on out: the bottom plate's substrate capacitance
* then loads the driven output, not oz
XCC oz out cap_cmim w=60.5u l=60.5u
.ends etal_buf
