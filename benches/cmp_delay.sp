etal cmp_delay bench
*-------------------------------------------------------------------------------
* cmp_delay.sp   comparator delay and offset over common mode
*-------------------------------------------------------------------------------
.param lev=1.3 slope=31.9e3 below=0.15 vstart={lev-below}
Vdd vdda 0 {vdd}
* bias: etal_bias as in the channel; its ib_cmp sinks from the comparator's ib. Its other two
* outputs end in PMOS diodes of the size that etal_buf and etal_ramp end them in. The bias
* block has its own supply source, so i(vdd) is the comparator's current alone.
Vddb vddb 0 {vdd}
Xbias vddb 0 ib_buf ib ib_ramp etal_bias
XMLb ib_buf ib_buf vddb vddb sg13_hv_pmos w=80u l=2u ng=2 as=27.2p ad=27.2p ps=161.36u pd=161.36u
XMLr ib_ramp ib_ramp vddb vddb sg13_hv_pmos w=86u l=4u ng=43 as=14.6p ad=14.6p ps=130u pd=130u
* held input: the level through 10 kOhm onto C_H = 4 pF
Vlev lev 0 {lev}
Rh lev inn 10k
Ch inn 0 4p
* ramp: PWL from 150 mV below the level, 31.9 mV/us, through 1 kOhm
Vr ramp 0 pwl(0 {vstart} 10u {vstart+slope*10u})
Rr ramp inp 1k
X1 vdda 0 inp inn out ib etal_cmp
* next stage: etal_lsd's first inverter gate, about 10 fF
Cl out 0 10f
.options method=gear reltol=1e-4
.save v(out) v(inp) v(inn) v(ramp) v(vdda) i(vdd)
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
* supply current: decided (both states) and its peak as out passes mid-rail, at 1.3 V
alterparam lev = 1.3
alterparam slope = 200
alterparam below = 0.001
reset
tran 1n 10u 0 10n
let idd = -i(vdd)*1e6
let ipk = -1
let ilo = -1
let ihi = -1
meas tran ipk max idd from=0.5u to=9.5u
meas tran ilo avg idd from=0.1u to=0.5u
meas tran ihi avg idd from=9.5u to=10u
let vo_lo = v(out)[1]
let vo_hi = v(out)[length(v(out))-1]
if ipk < 0
  set bad = 1
end
if ilo < 0
  set bad = 1
end
if ihi < 0
  set bad = 1
end
if vo_lo > 0.3
  echo "cmp_delay: out not low below the trip point"
  set bad = 1
end
if vo_hi < v(vdda)[0] - 0.3
  echo "cmp_delay: out not high above the trip point"
  set bad = 1
end
if $bad > 0
  quit 1
end
let idec = ilo
if ihi > ilo
  let idec = ihi
end
let ibal = (ipk - idec)*18/100
echo "idd_ua = $&idec"
echo "idd_peak_ua = $&ipk"
echo "bal_draw_ua = $&ibal"
.endc
.end
