etal cmp_edge bench
*-------------------------------------------------------------------------------
* cmp_edge.sp   auto-zeroed comparator: one edge on a slow ramp
*-------------------------------------------------------------------------------
.param lev = 1.3 trel = 2u
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias as in the channel; its buffer output ends in etal_buf's input diode size
Xbias vdda 0 ibb ibc ibr etal_bias
XMLb ibb ibb vdda vdda sg13_hv_pmos w=80u l=2u ng=2 as=27.2p ad=27.2p ps=161.36u pd=161.36u

* rrst through etal_lsu: the comparator zeroes while rrst_h is high (from the operating
* point to trel), as in etal_adc; etal_ramp on the same rrst_h opens its balance switch
Vrr rrst 0 pwl(0 {vddd} {trel} {vddd} {trel + 3n} 0)
Xlu vdda vddd 0 rrst rrst_h rrst_hb etal_lsu
Xramp vdda 0 vrout lvl rrst_h rrst_hb 0 vdda vdda vdda ibr etal_ramp
Crl vrout 0 0.2p

* held input: the level through 10 kOhm onto C_H = 4 pF
Vlev lvl 0 {lev}
Rh lvl inn 10k
Ch inn 0 4p
* ramp input: on the level while etal_ramp's balance switch is on, then the level plus dv,
* 0.3 mV below it until trel + 0.6 us, then 0.6 mV over 6 us (0.1 mV/us)
Vdv dv 0 pwl(0 -0.3m {trel + 0.6u} -0.3m {trel + 6.6u} 0.3m)
Bin ramp 0 V = v(lvl) + v(dv) * (1 - v(xramp.bal_on) / v(vdda))
Rr ramp inp 1k
Xcmp vdda 0 inp inn cout ibc rrst_h rrst_hb etal_cmp
* next stage: etal_lsd's first inverter gate, about 10 fF
Cl cout 0 10f

.options method=gear reltol=1e-4
.save v(cout) v(inp) v(inn) v(vdda) v(xcmp.azd) v(xramp.bal_on)
.control
set num_threads=1
set bad = 0
let off = 0
let tmax = 0
let gmin = 1e6
echo "# level_v edges trip_mv s2_ns bal_ns" > edge_table.txt
foreach lv 0.1 1.3 2.5
  alterparam lev = $lv
  reset
  tran 1n 8.8u 0 5n
  let vh = v(vdda)[0] / 2
  * switch edges after rrst falls: S2 (inside etal_cmp) and the balance switch (etal_ramp)
  let ts2 = -1
  let tbal = -1
  meas tran ts2 when v(xcmp.azd)=vh fall=1 from=2u
  meas tran tbal when v(xramp.bal_on)=vh fall=1 from=2u
  if ts2 < 0
    echo "cmp_edge: S2 never opens at level $lv"
    set bad = 1
  end
  if tbal < 0
    echo "cmp_edge: the balance switch never opens at level $lv"
    set bad = 1
  end
  * the output must be low before the ramp (0.3 mV below the stored level)
  let vlo = -1
  meas tran vlo find v(cout) at=2.5u
  if vlo > 0.3
    echo "cmp_edge: output not low 0.5 us after the release at level $lv"
    set bad = 1
  end
  * output edges from 0.5 us after the release to the end
  let above = v(cout) gt vh
  let n = length(time)
  let k = 1
  let nedge = 0
  while k < n
    if time[k] > 2.5e-6
      if above[k] ne above[k - 1]
        let nedge = nedge + 1
      end
    end
    let k = k + 1
  end
  * trip: the input difference where the output rises
  let dvd = (v(inp) - v(inn)) * 1e3
  let ttr = -1
  let trip = 0
  meas tran ttr when v(cout)=vh rise=1 from=2.5u
  if ttr < 0
    echo "cmp_edge: no rising output edge at level $lv"
    set bad = 1
  else
    meas tran trip find dvd at=ttr
  end
  let s2ns = (ts2 - 2e-6) * 1e9
  let balns = (tbal - 2e-6) * 1e9
  let gap = balns - s2ns
  echo "$lv $&nedge $&trip $&s2ns $&balns" >> edge_table.txt
  echo "level $lv edges $&nedge trip_mv $&trip s2_ns $&s2ns bal_ns $&balns"
  let e1 = abs(nedge - 1)
  if e1 > off
    let off = e1
  end
  if abs(trip) > tmax
    let tmax = abs(trip)
  end
  if gap < gmin
    let gmin = gap
  end
end
if $bad > 0
  quit 1
end
echo "edges_off = $&off"
echo "trip_max_mv = $&tmax"
echo "s2_bal_gap_ns = $&gmin"
.endc
.end
