etal stab bench
*-------------------------------------------------------------------------------
* stab.sp   buffer phase margin in unity gain over input
*-------------------------------------------------------------------------------
.param vcmp = 0.1 smpon = 1 bal = 0
Vdd vdda 0 {vdd}
* bias: etal_bias as in the channel, one output to each block
Xbias vdda 0 ib ib_cmp ib_ramp etal_bias
Vcm src 0 {vcmp}
Rs src inp 1k
Xdut vdda 0 inp inn out ib etal_buf
Vinj inn out dc 0 ac 1
* next stages: sampler, ramp in reset (balance switch on, trim 7), comparator decided (inn
* at 0) or balanced (inn on the sampler's output at the level, as from clock 1260 to 215, when
* the balance switch puts its ramp input on the buffer: the load that rang in failures 004
* and 200)
Vsmp smp_h 0 {smpon * vdd}
Vsmpb smp_hb 0 {(1 - smpon) * vdd}
Xsmp vdda 0 out vh smp_h smp_hb etal_smp
Vhs hsrc 0 {vcmp}
Rhold vh hsrc 1meg
Xramp vdda 0 vramp out vdda 0 0 vdda vdda vdda ib_ramp etal_ramp
* comparator zeroing (az_h high) in both cases, as while rrst is high from clock 1260 to 215
Xcmp vdda 0 vramp cinn cout ib_cmp vdda 0 etal_cmp
* the comparator's held input: to ground (decided) or to the held node (balanced)
Rdec cinn 0 {1 + bal * 1e12}
Rbal cinn vh {1 + (1 - bal) * 1e12}
Ccl cout 0 10f
.nodeset v(out)={vcmp} v(inn)={vcmp} v(vh)={vcmp} v(vramp)={vcmp} v(cinn)={bal * vcmp}
* etal_bias's loop near its running state: with the comparator balanced and extracted, the
* operating point at 1.5 V otherwise fell into a failed transient fallback (failure 205)
.nodeset v(xbias.na)=1.2 v(xbias.nb)=2.1 v(xbias.nc)={vdd-1.0}
.option method=gear reltol=1e-4
.save v(out) v(inn) v(cinn) v(vh)
.control
set num_threads=1
echo "# smp level_v fu_hz pm_deg (comparator decided)" > stab_table.txt
echo "# smp level_v fu_hz pm_deg (comparator balanced)" > stab_table_balanced.txt
let pmw = 1000
let vw = 0
let gbww = 0
let gbwlo = 1e12
let pmcase = 1000
let pmtrack = 1000
let pmopen = 1000
let pmbtrack = 1000
let pmbopen = 1000
foreach bl 0 1
  set tab = stab_table.txt
  set what = decided
  if $bl > 0
    set tab = stab_table_balanced.txt
    set what = balanced
  end
  foreach sm 1 0
    alterparam bal = $bl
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
      * one operating point a level, the AC's own: the follower's has its loop gain at
      * 1 kHz (over 40 dB; a railed or dead buffer has none), and the comparator's held input
      * moves with the held node when balanced and not at all when decided
      ac dec 40 1k 100meg
      let tl = -v(out) / v(inn)
      let tm = abs(tl)
      let tlow = tm[0]
      if tlow < 100
        echo "stab: at $&vc V (smp $sm, $what) the operating point is not the follower's (loop gain $&tlow at 1 kHz)"
        quit 1
      end
      let dcase = abs(v(cinn)[0] - $bl * v(vh)[0]) / abs(v(out)[0])
      if dcase > 1e-3
        echo "stab: at $&vc V (smp $sm, $what) the comparator's held input is off its case ($&dcase)"
        quit 1
      end
      let tp = 180 * cph(tl) / pi
      let fu = 0
      let ph = 0
      meas ac fu when tm = 1 fall=1
      if fu < 1
        echo "stab: no unity-gain crossing at $&vc V (smp $sm, $what)"
        quit 1
      end
      meas ac ph find tp at=fu
      let pm = 180 + ph
      echo "smp $sm level $&vc V, comparator $what: fu = $&fu Hz, pm = $&pm deg"
      echo "$sm $&vc $&fu $&pm" >> $tab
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
    if $bl > 0
      if $sm > 0
        let pmbtrack = pmcase
      else
        let pmbopen = pmcase
      end
    else
      if $sm > 0
        let pmtrack = pmcase
      else
        let pmopen = pmcase
      end
    end
  end
end
let gbww_m = gbww / 1e6
let gbwlo_m = gbwlo / 1e6
echo "pm_track_deg = $&pmtrack"
echo "pm_open_deg = $&pmopen"
echo "pm_bal_track_deg = $&pmbtrack"
echo "pm_bal_open_deg = $&pmbopen"
echo "pm_deg = $&pmw"
echo "vcm_pm_min = $&vw"
echo "gbw_mhz = $&gbww_m"
echo "gbw_min_mhz = $&gbwlo_m"
.endc
.end
