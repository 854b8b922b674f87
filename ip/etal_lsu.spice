*-------------------------------------------------------------------------------
* etal_lsu.spice   level shifter, 1.2 V logic to 3.3 V pair
*-------------------------------------------------------------------------------
.subckt etal_lsu vdda vddd vss in out outb
* lv inverter on VDDD: the complement for the second pull-down (the only lv devices)
XMI1 inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 inb in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hv NMOS pull-downs: gates see only VDDD (1.08 V at slow); W/L = 6u/0.45u = 13.3
XMN1 na in vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=1.02p ad=0.84p ps=7.2u pd=6.56u
XMN2 nb inb vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=1.02p ad=0.84p ps=7.2u pd=6.56u
* cross-coupled hv PMOS: W/L = 0.3u/2u = 0.15, so NMOS over PMOS W/L is 89, above the
* ratio of about 49 that ss, 0 C, VDDD 1.08 V against VDDA 3.6 V needs (DR-10)
XMP1 na nb vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMP2 nb na vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* hv output inverters on VDDA: the weak latch PMOS drives only these gates; the inverters
* drive the 50 fF of switch gates with edges of a few ns. out = not na = in.
XMO1 out na vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2 out na vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO3 outb nb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO4 outb nb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* estimated wire loads: short local runs inside the shifter, a 100 um run on each output
C_w_na na vss 2f
C_w_nb nb vss 2f
C_w_out out vss 10f
C_w_outb outb vss 10f
.ends etal_lsu
