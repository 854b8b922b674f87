etal stab bench
*-------------------------------------------------------------------------------
* stab.sp   buffer phase margin in unity gain over input
*-------------------------------------------------------------------------------
.param vcmp = 0.1 smpon = 1
Vdd vdda 0 {vdd}
* bias: etal_bias as in the channel, one output to each block
Xbias vdda 0 ib ib_cmp ib_ramp etal_bias
Vcm src 0 {vcmp}
Rs src inp 1k
Xdut vdda 0 inp inn out ib etal_buf
Vinj inn out dc 0 ac 1
* next stages: sampler, ramp in reset (balance switch on, trim 7), comparator decided
Vsmp smp_h 0 {smpon * vdd}
Vsmpb smp_hb 0 {(1 - smpon) * vdd}
Xsmp vdda 0 out vh smp_h smp_hb etal_smp
Vhs hsrc 0 {vcmp}
Rhold vh hsrc 1meg
Xramp vdda 0 vramp out vdda 0 0 vdda vdda vdda ib_ramp etal_ramp
Xcmp vdda 0 vramp 0 cout ib_cmp vdda 0 etal_cmp
Ccl cout 0 10f
.nodeset v(out)={vcmp} v(inn)={vcmp} v(vh)={vcmp} v(vramp)={vcmp}
.option method=gear reltol=1e-4
.save v(out) v(inn) v(inp)
.control
set num_threads=1
echo "# smp level_v fu_hz pm_deg" > stab_table.txt
let pmw = 1000
let vw = 0
let gbww = 0
let gbwlo = 1e12
let pmcase = 1000
let pmtrack = 1000
foreach sm 1 0
  alterparam smpon = $sm
  reset
  let pmcase = 1000
  let nlev = 25
  let step = 0.1
  if $sm < 1
    let nlev = 7
    let step = 0.4
  end
  let k = 0
  while k < nlev
    let vc = 0.1 + step * k
    alter vcm dc = $&vc
    alter vhs dc = $&vc
    op
    let dvo = abs(v(out) - v(inp))
    if dvo > 0.05
      echo "stab: at $&vc V (smp $sm) the operating point is not the follower's (out - in = $&dvo V)"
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
      echo "stab: no unity-gain crossing at $&vc V (smp $sm)"
      quit 1
    end
    meas ac ph find tp at=fu
    let pm = 180 + ph
    echo "smp $sm level $&vc V: fu = $&fu Hz, pm = $&pm deg"
    echo "$sm $&vc $&fu $&pm" >> stab_table.txt
    if pm < pmcase
      let pmcase = pm
    end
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
  if $sm > 0
    let pmtrack = pmcase
  end
end
let gbww_m = gbww / 1e6
let gbwlo_m = gbwlo / 1e6
echo "pm_track_deg = $&pmtrack"
echo "pm_open_deg = $&pmcase"
echo "pm_deg = $&pmw"
echo "vcm_pm_min = $&vw"
echo "gbw_mhz = $&gbww_m"
echo "gbw_min_mhz = $&gbwlo_m"
.endc
.end
