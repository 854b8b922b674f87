etal cmp_delay: comparator delay on the 31.9 mV/us ramp at 25 common-mode levels, 0.1 to 2.5 V
* How: inn sits at the level through 10 kOhm onto 4 pF, as the hold node C_H would; inp is a
* bench ramp of 31.9 mV/us (the channel's slope) through 1 kOhm, starting 150 mV below the
* level. The delay is the time out crosses VDDA/2 minus the time the ideal ramp reaches the
* level. out drives an etal_lsd-like input (10 fF). The offset at each level is the input at
* which out crosses VDDA/2 in a DC sweep of inp (the limit of a slow ramp). Levels step 0.1 V
* from 0.1 to 2.5 V in one run (alterparam and reset). The table goes to delay_table.txt in the
* run folder; etal.delay picks the worst and the change over CM.
.param lev=1.3 slope=31.9e3 vstart={lev-0.15} tramp={0.15/slope}
Vdd vdda 0 {vdd}
Iib ib 0 5u
* -- held input: the level through 10 kOhm onto C_H = 4 pF
Vlev lev 0 {lev}
Rh lev inn 10k
Ch inn 0 4p
* -- ramp: PWL from 150 mV below the level, 31.9 mV/us, through 1 kOhm
Vr ramp 0 pwl(0 {vstart} 10u {vstart+slope*10u})
Rr ramp inp 1k
X1 vdda 0 inp inn out ib etal_cmp
* -- next stage: etal_lsd's first inverter gate, about 10 fF
Cl out 0 10f
.options method=gear reltol=1e-4
.save v(out) v(inp) v(inn) v(ramp) v(vdda)
.control
set num_threads=1
set bad = 0
echo "# level_v delay_ns offset_mv" > delay_table.txt
foreach lv 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5
  alterparam lev = $lv
  reset
  tran 0.1n 5.2u 0 1n
  let vhalf = v(vdda)/2
  let tout = -1
  meas tran tout when v(out)=vhalf rise=1
  if tout < 0
    echo "cmp_delay: no rising output crossing at level $lv"
    set bad = 1
  end
  let dns = (tout - 0.15/31.9e3)*1e9
  set dnsv = "$&dns"
  * offset: DC sweep of the ramp source around the level (inn settles to the level)
  let lo = $lv - 0.005
  let hi = $lv + 0.005
  dc vr $&lo $&hi 20u
  let vhalf = v(vdda)[0]/2
  let vtrip = -1
  meas dc vtrip when v(out)=vhalf rise=1
  if vtrip < 0
    echo "cmp_delay: no DC output crossing at level $lv"
    set bad = 1
  end
  let omv = (vtrip - $lv)*1e3
  echo "$lv $dnsv $&omv" >> delay_table.txt
  echo "level $lv delay_ns $dnsv offset_mv $&omv"
end
if $bad > 0
  quit 1
end
.endc
.end
