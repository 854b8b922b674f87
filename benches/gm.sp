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
* carries the sampler tracking onto C_H and 50 fF of comparator input. The bias comes from
* etal_bias (it settles within 5 us of the supply; the ramp starts at 20 us), so its spread over
* corners acts on gm as in the channel.
* Writes gm_ramp.txt (time, v(inp), v(out)); etal.gm turns it into the vcm/gm table
* (gm_table.txt) and prints gm_ratio, gm_min_us, gm_max_us and the common mode at each.
Vdd vdda 0 pwl(0 0 2u {vdd})
* -- bias: etal_bias as in the channel; its ib_buf sinks from the buffer's ib. Its other two
* --   outputs end in PMOS diodes of the size that etal_cmp and etal_ramp end them in.
Xbias vdda 0 ib ib_cmp ib_ramp etal_bias
XMLc ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMLr ib_ramp ib_ramp vdda vdda sg13_hv_pmos w=86u l=4u ng=43 as=14.6p ad=14.6p ps=130u pd=130u
Vin src 0 pwl(0 0.08 20u 0.08 264u 2.52 274u 2.52 518u 0.08)
Rs src inp 1k
Xdut vdda 0 inp out out ib etal_buf
Xsmp vdda 0 out vh vdda 0 etal_smp
Ccmp out 0 50f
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
