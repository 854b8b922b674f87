etal stab: buffer phase margin in unity gain, loaded by the sampler and C_H, over input 0.1 to 2.5 V
* How: Middlebrook's voltage injection in the unity-gain loop: a 0 V source with 1 V AC sits
* between out and inn, where the loop runs from a low impedance (the output stage) into a high
* one (the input pairs' gates), so the loop gain is T = -v(out)/v(inn) with no DC break: the
* loop stays closed at DC and keeps its operating point. The input comes through 1 kOhm; out
* drives etal_smp tracking (smp_h = vdda) onto C_H and 50 fF of comparator input, as in use.
* The bias comes from etal_bias, so its spread over corners acts on the loop as in the channel.
* At 25 input levels, 0.1 to 2.5 V in 100 mV, it finds the unity-gain frequency of T and the
* phase margin there; it prints the worst margin (pm_deg), the level where it falls
* (vcm_pm_min), the unity-gain frequency there (gbw_mhz) and the lowest one (gbw_min_mhz).
* A level whose operating point is not the follower's (|out - in| > 50 mV) fails the run.
.param vcmp = 0.1
Vdd vdda 0 {vdd}
* -- bias: etal_bias as in the channel; its ib_buf sinks from the buffer's ib. Its other two
* --   outputs end in PMOS diodes of the size that etal_cmp and etal_ramp end them in.
Xbias vdda 0 ib ib_cmp ib_ramp etal_bias
XMLc ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XMLr ib_ramp ib_ramp vdda vdda sg13_hv_pmos w=86u l=4u ng=43 as=14.6p ad=14.6p ps=130u pd=130u
Vcm src 0 {vcmp}
Rs src inp 1k
Xdut vdda 0 inp inn out ib etal_buf
Vinj inn out dc 0 ac 1
Xsmp vdda 0 out vh vdda 0 etal_smp
Ccmp out 0 50f
.nodeset v(out)={vcmp} v(inn)={vcmp}
.option method=gear reltol=1e-4
.save v(out) v(inn) v(inp)
.control
set num_threads=1
let pmw = 1000
let vw = 0
let gbww = 0
let gbwlo = 1e12
let k = 0
while k < 25
  let vc = 0.1 + 0.1 * k
  alterparam vcmp = $&vc
  reset
  op
  let dvo = abs(v(out) - v(inp))
  if dvo > 0.05
    echo "stab: at $&vc V the operating point is not the follower's (out - in = $&dvo V)"
    quit 1
  end
  ac dec 40 1k 100meg
  let tl = -v(out) / v(inn)
  let tm = abs(tl)
  let tp = 180 * cph(tl) / pi
  let fu = 0
  let ph = 0
  meas ac fu when tm = 1 fall=1
  if fu < 1
    echo "stab: no unity-gain crossing at $&vc V"
    quit 1
  end
  meas ac ph find tp at=fu
  let pm = 180 + ph
  echo "level $&vc V: fu = $&fu Hz, pm = $&pm deg"
  if pm < pmw
    let pmw = pm
    let vw = vc
    let gbww = fu
  end
  if fu < gbwlo
    let gbwlo = fu
  end
  let k = k + 1
end
let gbww_m = gbww / 1e6
let gbwlo_m = gbwlo / 1e6
echo "pm_deg = $&pmw"
echo "vcm_pm_min = $&vw"
echo "gbw_mhz = $&gbww_m"
echo "gbw_min_mhz = $&gbwlo_m"
.endc
.end
