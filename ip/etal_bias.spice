* etal_bias: self-biased current reference (Vgs over an rppd resistor) with a start-up that
*            turns off once the loop runs.
* Ports: vdda vssa (3.3 V rail); ib_buf, ib_cmp, ib_ramp: bias outputs. Each SINKS its current
*        from the block it feeds; that block ends the pin in a diode-connected sg13_hv_pmos on
*        vdda, so the pins sit near vdda - 0.9 V.
* Budget: 15 uA at typical: core 2 x 2 uA, ib_buf 5 uA, ib_cmp 5 uA, ib_ramp 1 uA.
* The reference current is I = Vgs(MN1)/R1, a voltage across rppd (architecture, etal_bias):
* the ramp slope goes as Vgs/(R1*C_R), and R1 and C_R are both kit passives.
.subckt etal_bias vdda vssa ib_buf ib_cmp ib_ramp
* -- core loop: MN1 holds its Vgs across R1; MN2 (a follower) passes I = Vgs/R1 into R1 and the
* --   PMOS mirror MP1:MP2 returns the same I to MN1. L = 4 um on the NMOS keeps the output
* --   copies accurate (their drains sit 0.7 V away from MN1's); W/L = 10/4 puts MN1 near IC = 1
XMN1 nb na vssa vssa sg13_hv_nmos w=10u l=4u ng=2 as=1.7p ad=1.0p ps=11.8u pd=5.4u
XMN2 nc nb na vssa sg13_hv_nmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
* -- R1 = 350 kOhm: Vgs(MN1) about 0.7 V over 2 uA. 1346 squares of rppd, 0.5 um wide, as a
* --   folded run of 8 bends
XR1 na vssa vssa rppd w=0.5u l=83u b=7
* -- PMOS mirror, L = 4 um for matching; MP1 is the diode
XMP1 nc nc vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=1.4p ad=0.8p ps=9.7u pd=4.4u
XMP2 nb nc vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=1.4p ad=0.8p ps=9.7u pd=4.4u
* -- outputs: copies of MN1 (same L, same finger width 5 um): 5 uA = 2.5 x, 1 uA = 0.5 x
XMO1 ib_buf na vssa vssa sg13_hv_nmos w=25u l=4u ng=5 as=4.4p ad=3.0p ps=32u pd=18u
XMO2 ib_cmp na vssa vssa sg13_hv_nmos w=25u l=4u ng=5 as=4.4p ad=3.0p ps=32u pd=18u
XMO3 ib_ramp na vssa vssa sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
* -- start-up: MS1 (weak, always on, W/L = 0.003, about 0.1 uA) pulls ns up while the loop is
* --   dead; MS3 then passes current from the PMOS diode nc into R1, na rises and the loop
* --   starts. MS3 ends on na, not vssa, so it can't starve MN2. Once the loop runs, MS2 (a copy
* --   of MN1, 4 uA of pull-down) holds ns at vssa and MS3 is off: only MS1's trickle remains
XMS1 ns vssa vdda vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMS2 ns na vssa vssa sg13_hv_nmos w=10u l=4u ng=2 as=1.7p ad=1.0p ps=11.8u pd=5.4u
XMS3 nc ns na vssa sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* -- loop compensation: nb (MN1's drain, the loop's high-impedance node) gets the dominant pole.
* --   Without it the loop oscillates at typical (na 0.46 to 1.23 V at about 3 MHz); 0.5 pF still
* --   rings, 1 to 3 pF settle at every corner; 3 pF (cap_cmim 44.7 um square) for margin, and
* --   the loop still settles within 5 us of the supply (startup bench)
XCC nb vssa cap_cmim w=44.7u l=44.7u
* -- estimated wire loads on the bias lines (runs of about 200 um to the blocks)
C_w_na na vssa 20f
C_w_nc nc vssa 20f
.ends etal_bias
