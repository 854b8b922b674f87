etal noise bench
*-------------------------------------------------------------------------------
* noise.sp   channel noise lines at one trim
*-------------------------------------------------------------------------------
.param lev = 0.1
.param t3 = 0 t2 = 1 t1 = 1 t0 = 1

* trim pins of the four ramps at the fixtures' rails (behavioural sources make no noise)
Bta3 ta3 0 V = {t3}*v(vdda_a)
Bta2 ta2 0 V = {t2}*v(vdda_a)
Bta1 ta1 0 V = {t1}*v(vdda_a)
Bta0 ta0 0 V = {t0}*v(vdda_a)
Btb3 tb3 0 V = {t3}*v(vdda_b)
Btb2 tb2 0 V = {t2}*v(vdda_b)
Btb1 tb1 0 V = {t1}*v(vdda_b)
Btb0 tb0 0 V = {t0}*v(vdda_b)

* noiseless bench supplies: one for A, one for B, C and D, so that each .noise powers only
* the fixture it measures (the others sit at 0 V, their level sources too)
Vdd_a vdda_a 0 {vdd}
Vdd_b vdda_b 0 {vdd}
Vddd vddd 0 {vddd}

* ---- A: the channel holding and zeroing (smp low, rrst high), .noise at bout, which the
* ----    comparator stores through the balance switch; the blocks wired as in etal_adc, their
* ----    3.3 V controls from the rails (the level shifters' static levels)
Vin src_a 0 dc {lev} ac 1
Rsa src_a vin_a 1k noisy=0
Xbias_a vdda_a 0 ibb_a ibc_a ibr_a etal_bias
Xtmux_a vdda_a 0 vin_a bin_a 0 vdda_a etal_tmux
Xbuf_a vdda_a 0 bin_a bout_a bout_a ibb_a etal_buf
Xsmp_a vdda_a 0 bout_a vhold_a 0 vdda_a etal_smp
Xramp_a vdda_a 0 vramp_a bout_a vdda_a 0 ta3 ta2 ta1 ta0 ibr_a etal_ramp
Xcmp_a vdda_a 0 vramp_a vhold_a cmph_a ibc_a vdda_a 0 etal_cmp
Xlsd_a vdda_a vddd 0 cmph_a cmp_a etal_lsd
.nodeset v(bout_a)={lev} v(vhold_a)={lev} v(bin_a)={lev}

* ---- B: comparator balanced at the level and zeroing (its storage loops closed), both inputs
* ----    from noiseless bench sources; .noise at the first stage's output o2 - o1
Vinp inp_b 0 dc {lev} ac 1
Vinn inn_b 0 dc {lev}
Xbias_b vdda_b 0 ibb_b ibc_b ibr_b etal_bias
Xcmp_b vdda_b 0 inp_b inn_b cout_b ibc_b vdda_b 0 etal_cmp
Xlsd_b vdda_b vddd 0 cout_b cmpl_b etal_lsd
Xbuf_b vdda_b 0 inn_b bout_b bout_b ibb_b etal_buf
Xramp_b vdda_b 0 vr_b bout_b vdda_b 0 tb3 tb2 tb1 tb0 ibr_b etal_ramp

* ---- C: ramp current into a held node, 1 V per A
Vlr lvl_c 0 dc {lev} ac 1
Vam out_c lvl_c 0
Hi ni_c 0 Vam 1
Xbias_c vdda_b 0 ibb_c ibc_c ibr_c etal_bias
Xramp_c vdda_b 0 out_c bout_c 0 vdda_b tb3 tb2 tb1 tb0 ibr_c etal_ramp
Xbuf_c vdda_b 0 lvl_c bout_c bout_c ibb_c etal_buf
Xcmp_c vdda_b 0 lvl_c lvl_c cout_c ibc_c vdda_b 0 etal_cmp

* ---- D: hold-node and ramp-node capacitance
Vld lvl_d 0 dc {lev}
Xsmp_d vdda_b 0 lvl_d hold_d 0 vdda_b etal_smp
Lhd hold_d lvl_d 1meg
Ihd 0 hold_d dc 0 ac 1
Xramp_d vdda_b 0 rout_d lvl_d 0 vdda_b tb3 tb2 tb1 tb0 vdda_b etal_ramp
Lrd rout_d lvl_d 1meg
Ird 0 rout_d dc 0 ac 1

* ---- E: rppd noise check: 350 kOhm of 0.5 um rppd, the width of etal_bias's R1
Ir 0 nr_e dc 0 ac 1
XRe nr_e 0 0 rppd w=0.5u l=83u b=7

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every operating point comes straight from ngspice's transient operating point (10 us in
* 100 ns steps, the supplies at their values from the start): Newton's iteration and gmin and
* source stepping fail on the tracking channel above 1 V, and on a fixture at 0 V, and take
* minutes before the transient runs anyway. 10 us and 40 us give the same hold-node noise
* within 0.02 %; the order of the analyses moves the buffer line by about 1 %.
optran 0 0 0 100n 10u 0
let vdd_on = @vdd_a[dc]
foreach k 0 1 2
  * loop values live in the const plot, which every later plot can read
  setplot const
  let lv = 0.1 + 1.2 * $k
  * A alone: total at bout; gain is vin to bout (the post requires 1: the follower's
  *   operating point). The other fixtures' supply and level sources sit at 0 V.
  alter Vdd_a dc = $&const.vdd_on
  alter Vin dc = $&lv
  alter Vdd_b dc = 0
  alter Vinp dc = 0
  alter Vinn dc = 0
  alter Vlr dc = 0
  alter Vld dc = 0
  noise v(bout_a) Vin dec 20 1 1g
  setplot previous
  let s_bout = onoise_spectrum * onoise_spectrum
  let gain = onoise_spectrum / inoise_spectrum
  wrdata noise_bout_{$k}.txt s_bout gain
  * B and C with A at 0 V. The ramp source must carry its current (0.47 to 0.96 uA by design)
  alter Vdd_a dc = 0
  alter Vin dc = 0
  alter Vdd_b dc = $&const.vdd_on
  alter Vinp dc = $&const.lv
  alter Vinn dc = $&const.lv
  alter Vlr dc = $&const.lv
  alter Vld dc = $&const.lv
  op
  let i_ramp_ua = i(vam) * 1e6
  echo "ramp_current_{$k}_ua = $&i_ramp_ua"
  if i_ramp_ua < 0.2
    echo "noise: at level $k the ramp source carries no current"
    quit 1
  end
  * B: spectrum at the first stage's output o2 - o1 and the gain to it from inp (the post
  *    requires 5 or more: balanced and linear, not a saturated stage)
  noise v(xcmp_b.o2, xcmp_b.o1) Vinp dec 20 1 1g
  setplot previous
  let s_out = onoise_spectrum * onoise_spectrum
  let gain = onoise_spectrum / inoise_spectrum
  wrdata noise_cmp_{$k}.txt s_out gain
  * C: S_I of the ramp current (1 V/A)
  noise v(ni_c) Vlr dec 20 1 1g
  setplot previous
  let s_i = onoise_spectrum * onoise_spectrum
  wrdata noise_ramp_{$k}.txt s_i
end
* D, once at 1.3 V: the hold-node and ramp-node capacitances at 10 kHz
alter Vld dc = 1.3
ac lin 1 10k 10k
let c_hold = -1 / (2 * pi * 1e4 * imag(v(hold_d)))
let c_ramp = -1 / (2 * pi * 1e4 * imag(v(rout_d)))
print c_hold c_ramp > caps.txt
* E, once: rppd thermal noise against 4kT|Z|
noise v(nr_e) Ir dec 10 1e4 1e6
setplot previous
let zr = onoise_spectrum / inoise_spectrum
let sr = onoise_spectrum * onoise_spectrum
wrdata rppd.txt zr sr
rusage totiter time
.endc
.end
