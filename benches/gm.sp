etal gm: buffer input-stage gm over common mode 0.1 to 2.5 V
* How: the buffer runs as the unity-gain follower it is in use (out on inn) and its input is
* ramped up from 0.08 to 2.52 V and back down at s = 10 V/ms. A follower's steady error to a
* ramp is offset + s / w_u, and in a two-stage Miller amplifier w_u = gm1 / C_c, gm1 being the
* input stage's short-circuit transconductance (the Miller node is a virtual ground at w_u, so
* the whole gm1 * v_id flows into C_c). Subtracting the down-ramp error from the up-ramp error at
* the same input removes the offset: gm1 = 2 s C_c / (e_up - e_down), with the drawn
* C_c = 5.49 pF. The ratio max/min, the row's quantity, does not depend on C_c or its corner.
* At s = 10 V/ms, 10 mV of input pass in 1 us, five closed-loop time constants, so the table
* resolves the 10 mV steps the row is judged on (DR-3: a dip narrower than 100 mV). The input
* comes through 1 kOhm with the supply ramped up from zero (no operating-point guess); out
* carries the cells that load it while tracking: etal_smp onto C_H, and etal_ramp in reset,
* whose balance switch puts etal_cmp's inp on out. The comparator's inn is held at VSSA so that
* it stays decided: balanced on the moving input it toggles at the ramp's turns and the step
* falls to picoseconds. Its input capacitance draws about 14 nA at 10 V/ms, which does not
* move gm1. The bias comes from
* etal_bias (it settles within 5 us of the supply; the ramp starts at 20 us), so its spread over
* corners acts on gm as in the channel.
* Writes gm_ramp.txt (time, v(inp), v(out)); etal.gm turns it into the vcm/gm table
* (gm_table.txt) and prints gm_ratio, gm_min_us, gm_max_us and the common mode at each.
Vdd vdda 0 pwl(0 0 2u {vdd})
* -- bias: etal_bias as in the channel, one output to each block
Xbias vdda 0 ib ib_cmp ib_ramp etal_bias
Vin src 0 pwl(0 0.08 20u 0.08 264u 2.52 274u 2.52 518u 0.08)
Rs src inp 1k
Xdut vdda 0 inp out out ib etal_buf
* -- next stages: sampler tracking, ramp in reset (balance switch on, trim 7), comparator
Xsmp vdda 0 out vh vdda 0 etal_smp
Xramp vdda 0 vramp out vdda 0 0 vdda vdda vdda ib_ramp etal_ramp
Xcmp vdda 0 vramp 0 cout ib_cmp etal_cmp
Ccl cout 0 10f
.option method=gear reltol=1e-5 vntol=1e-7
.save v(inp) v(out)
.control
set num_threads=1
tran 0.1u 518u 0 0.1u
let ok = length(time)
if ok < 100
  echo "gm: transient did not run"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata gm_ramp.txt v(inp) v(out)
.endc
.end
