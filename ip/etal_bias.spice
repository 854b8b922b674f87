*-------------------------------------------------------------------------------
* etal_bias.spice   self-biased reference, Vgs over rppd, with start-up
*-------------------------------------------------------------------------------
.subckt etal_bias vdda vssa ib_buf ib_cmp ib_ramp
* core loop: MN1 holds its Vgs across R1; MN2 (a follower) passes I = Vgs/R1 into R1 and the
* PMOS mirror MP1:MP2 returns the same I to MN1. W/L = 3u/24u at 2 uA is the temperature-
* flat density (Vgs 1.180 V at 0 C, 1.182 V at 27 C, 1.190 V at 85 C); the long L also keeps
* the strong-inversion output copies accurate (Vov near 0.55 V, drains 0.9 V apart)
XMN1 nb na vssa vssa sg13_hv_nmos w=3u l=24u ng=1 as=1.0p ad=1.0p ps=6.7u pd=6.7u
XMN2 nc nb na vssa sg13_hv_nmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
* R1 = 600 kOhm: Vgs(MN1) about 1.2 V over 2 uA. 1136 um of rppd, 0.5 um wide: l is per
* segment, 8 segments of 142 um joined by 7 bends
XR1 na vssa vssa rppd w=0.5u l=142u b=7
* PMOS mirror, L = 12 um; MP1 is the diode. Loop devices and output copies are 9 times the
* area of their first cut (3 x W, 3 x L): their flicker noise, carried by ib_ramp into the
* ramp's count window, set the channel noise (681 uV at typical before, DR-8)
XMP1 nc nc vdda vdda sg13_hv_pmos w=24u l=12u ng=2 as=4.2p ad=2.4p ps=27.7u pd=12.4u
XMP2 nb nc vdda vdda sg13_hv_pmos w=24u l=12u ng=2 as=4.2p ad=2.4p ps=27.7u pd=12.4u
* outputs: copies of MN1 (same L = 24 um, strong inversion): 5 uA = 2.5 x W, 1 uA = 0.5 x W
XMO1 ib_buf na vssa vssa sg13_hv_nmos w=7.5u l=24u ng=1 as=2.6p ad=2.6p ps=15.7u pd=15.7u
XMO2 ib_cmp na vssa vssa sg13_hv_nmos w=7.5u l=24u ng=1 as=2.6p ad=2.6p ps=15.7u pd=15.7u
XMO3 ib_ramp na vssa vssa sg13_hv_nmos w=1.5u l=24u ng=1 as=0.5p ad=0.5p ps=3.7u pd=3.7u
* start-up: MS1 (weak, always on, W/L = 0.0015, about 0.15 uA) pulls ns up while the loop
* is dead; MS3 then passes current from the PMOS diode nc into R1, na rises and the loop
* starts. MS3 ends on na, not vssa, so it can't starve MN2. MS2 (W/L = 1/32, a quarter of
* MN1's) outpulls MS1 only once na passes about 1.0 V, near the loop's operating point, and
* then holds ns at vssa (0.5 uA) so MS3 is off: only MS1's trickle remains. A full copy of
* MN1 there turned MS3 off at na = 0.8 V, where the loop crept for 6 us
XMS1 ns vssa vdda vdda sg13_hv_pmos w=0.3u l=200u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMS2 ns na vssa vssa sg13_hv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMS3 nc ns na vssa sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* loop compensation: nb (MN1's drain, the loop's high-impedance node) gets the dominant pole.
* Without it the loop oscillated at typical (na 0.46 to 1.23 V at about 3 MHz); 0.5 pF
* still rang, 1 to 3 pF settled at every corner; 3 pF (cap_cmim 44.7 um square) for margin.
* It goes to vdda, not vssa (the same to the loop): the supply's rise then lifts nb toward
* its operating point (2.2 V) instead of leaving MP2's 1 uA to charge 3 pF by 2 V (6 us)
XCC vdda nb cap_cmim w=44.7u l=44.7u
* estimated wire loads on the bias lines (runs of about 200 um to the blocks)
C_w_na na vssa 20f
C_w_nc nc vssa 20f
.ends etal_bias
