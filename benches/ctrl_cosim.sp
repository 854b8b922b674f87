etal ctrl_cosim: etal_ctrl (SystemVerilog, Icarus through XSPICE d_cosim) driving etal_lsu, two frames
* How: the controller compiled by `make -C benches/cosim` (build/cosim/etal_ctrl.vvp) runs
* inside ngspice as a d_cosim instance. A bench 12.8 MHz pulse (1 ns edges) and bench sources
* for rst_n, tst, trim and cmp enter through adc_bridges. smp, rrst, tst_o and trim_o[3:0] leave
* through dac_bridges (1 ns edges) into kit sg13g2_buf_1 cells in transistors on VDDD, whose
* real edges drive seven etal_lsu, each output loaded with 50 fF of switch gates. code[9:0] and
* eoc leave through dac_bridges as 0 / 1 V levels and are read back here as a number.
* cmp rises asynchronously in the middle of clock 234 + n, which through the two-flop
* synchroniser must give code n: n = 502 in frame 1 (no eoc: the first frame after reset) and
* n = 17 in frame 2, with tst = 1 sampled at frame 2's clock 0. Printed: both codes, their
* expected values, the frame timing read on the 3.3 V outputs of etal_lsu (smp_h fall, rrst_h
* fall, rrst_h rise) against clock 0 of frame 2, the eoc time and the number of eoc pulses.
.option method=gear reltol=1e-4
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* -- bench stimulus: 12.8 MHz clock (edges at 0.5 ns + k 78.125 ns), reset released at 200 ns
Vclk pclk 0 PULSE(0 {vddd} 0 1n 1n 38.0625n 78.125n)
Vrst prst 0 PWL(0 0 200n 0 201n {vddd})
* tst: 0 at frame 1's clock 0 (0.235 us), 1 at frame 2's clock 0 (100.235 us)
Vtst ptst 0 PWL(0 0 60u 0 60.005u {vddd})
Vhi phi 0 {vddd}
Vlo plo 0 0
* cmp: rises in clock 736 of frame 1 (57.77 us), falls with the ramp reset (99.1 us),
* rises in clock 251 of frame 2 (119.88 us); 5 ns edges
Vcmp pcmp 0 PWL(0 0 57.774u 0 57.779u {vddd} 99.1u {vddd} 99.105u 0 119.883u 0 119.888u {vddd})
aadc [pclk prst ptst phi plo phi plo pcmp] [dclk drst dtst dt3 dt2 dt1 dt0 dcmp] abr
.model abr adc_bridge in_low=0.45 in_high=0.6
* -- the controller: inputs clk rst_n tst trim[3:0] cmp, outputs smp rrst tst_o trim_o[3:0]
* --   code[9:0] eoc, in the module's port order, vectors MSB first
adut [dclk drst dtst dt3 dt2 dt1 dt0 dcmp]
+ [dsmp drrst dtsto do3 do2 do1 do0 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 deoc] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/etal_ctrl.vvp"]
* -- controls out: bridge -> kit buffer on VDDD -> etal_lsu -> 50 fF per output
adacc [dsmp drrst dtsto do3 do2 do1 do0] [bsmp brrst btst bt3 bt2 bt1 bt0] dbr
.model dbr dac_bridge out_low=0 out_high={vddd}
Xb0 smp bsmp vddd 0 sg13g2_buf_1
Xb1 rrst brrst vddd 0 sg13g2_buf_1
Xb2 tst btst vddd 0 sg13g2_buf_1
Xb3 t3 bt3 vddd 0 sg13g2_buf_1
Xb4 t2 bt2 vddd 0 sg13g2_buf_1
Xb5 t1 bt1 vddd 0 sg13g2_buf_1
Xb6 t0 bt0 vddd 0 sg13g2_buf_1
Xs0 vdda vddd 0 smp smp_h smp_hb etal_lsu
Xs1 vdda vddd 0 rrst rrst_h rrst_hb etal_lsu
Xs2 vdda vddd 0 tst tst_h tst_hb etal_lsu
Xs3 vdda vddd 0 t3 t3_h t3_hb etal_lsu
Xs4 vdda vddd 0 t2 t2_h t2_hb etal_lsu
Xs5 vdda vddd 0 t1 t1_h t1_hb etal_lsu
Xs6 vdda vddd 0 t0 t0_h t0_hb etal_lsu
C0 smp_h 0 50f
C1 smp_hb 0 50f
C2 rrst_h 0 50f
C3 rrst_hb 0 50f
C4 tst_h 0 50f
C5 tst_hb 0 50f
C6 t3_h 0 50f
C7 t3_hb 0 50f
C8 t2_h 0 50f
C9 t2_hb 0 50f
C10 t1_h 0 50f
C11 t1_hb 0 50f
C12 t0_h 0 50f
C13 t0_hb 0 50f
* -- results out: code and eoc as 0 / 1 V levels, read back as a number
adacr [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 deoc] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 eoc] rbr
.model rbr dac_bridge out_low=0 out_high=1
Bcode code 0 V = 512*v(c9)+256*v(c8)+128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0)
.save v(vdda) v(code) v(eoc) v(smp_h) v(rrst_h) v(tst_h) v(t3_h) v(t0_h) v(pclk)
.control
set num_threads=1
tran 1n 201u
meas tran vdda_v find v(vdda) at=1u
let ha = vdda_v/2
* clock 0 of frame 2: the 1281st rising clock edge after reset (edges at 0.5 ns + k 78.125 ns)
let t0f2 = 0.5e-9 + (3 + 1280)*78.125e-9
meas tran code1 find v(code) at=98.9u
meas tran code2 find v(code) at=198.9u
meas tran t_eoc find time when v(eoc)=0.5 rise=1
meas tran n_eoc_w integ v(eoc) from=0 to=201u
meas tran t_smp_r find time when v(smp_h)=ha rise=2
meas tran t_smp_f find time when v(smp_h)=ha fall=2
meas tran t_rrst_f find time when v(rrst_h)=ha fall=2
meas tran t_rrst_r find time when v(rrst_h)=ha rise=2
meas tran tst_f1 find v(tst_h) at=50u
meas tran tst_f2 find v(tst_h) at=150u
meas tran trim3 find v(t3_h) at=150u
meas tran trim0 find v(t0_h) at=150u
if (t_eoc > 0 & t_smp_f > 0 & t_rrst_f > 0 & t_rrst_r > 0 & t_smp_r > 0)
  let clk = 78.125e-9
  let code_f1 = code1
  let code_f2 = code2
  * eoc pulses: the integral of a 1 V, one-clock pulse is one clock
  let eoc_pulses = n_eoc_w/clk
  let eoc_clock = (t_eoc - t0f2)/clk
  let smp_rise_clock = (t_smp_r - t0f2)/clk
  let smp_fall_clock = (t_smp_f - t0f2)/clk
  let rrst_fall_clock = (t_rrst_f - t0f2)/clk
  let rrst_rise_clock = (t_rrst_r - t0f2)/clk
  let tst_h_frame1 = tst_f1/vdda_v
  let tst_h_frame2 = tst_f2/vdda_v
  let trim_h = (8*trim3 + trim0)/vdda_v
  echo "code_frame1 = $&code_f1"
  echo "code_frame1_expected = 502"
  echo "code_frame2 = $&code_f2"
  echo "code_frame2_expected = 17"
  echo "eoc_pulses = $&eoc_pulses"
  echo "eoc_clock = $&eoc_clock"
  echo "smp_rise_clock = $&smp_rise_clock"
  echo "smp_fall_clock = $&smp_fall_clock"
  echo "rrst_fall_clock = $&rrst_fall_clock"
  echo "rrst_rise_clock = $&rrst_rise_clock"
  echo "tst_h_frame1 = $&tst_h_frame1"
  echo "tst_h_frame2 = $&tst_h_frame2"
  echo "trim_h_msb_lsb = $&trim_h"
else
  echo "a timing measure failed"
  quit 1
end
.endc
.end
