etal cmp_delay bench
*-------------------------------------------------------------------------------
* cmp_delay.sp   comparator delay and offset over common mode
*-------------------------------------------------------------------------------
.param lev=1.3 slope=31.9e3 below=0.15 fast=1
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
* auto-zero from the operating point to 1 us (5 ns edges, as etal_lsu's)
Vaz az_h 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vazb az_hb 0 pwl(0 0 1u 0 1.005u {vdd})
* ramp input through 1 kOhm, on the level until 1.3 us (S2 has opened by 1.2 us at every
* corner). fast = 1: from 150 mV below the level at 31.9 mV/us; fast = 0: from 0.2 mV below
* at 0.2 mV/us, for the trip
Vf rf 0 pwl(0 0 1.3u 0 1.31u {-below} 11.31u {-below + slope * 10u})
Vs rs 0 pwl(0 0 1.3u 0 1.31u -0.2m 3.31u 0.2m)
Bramp ramp 0 V = lev + fast * v(rf) + (1 - fast) * v(rs)
Rr ramp inp 1k
* time steps: 10 ns at most, and 0.5 ns from 5.98 to 6.1 us, where the fast ramp's output
* edge falls (the ramp reaches the level at 6.012 us)
Vbp bp 0 pulse(0 1m 5.98u 0.5n 0.5n 0 1n 120)
Rbp bp 0 1meg
X1 vdda 0 inp inn out ib az_h az_hb etal_cmp
* next stage: etal_lsd's first inverter gate, about 10 fF
Cl out 0 10f
.options method=gear reltol=1e-4
.save v(out) v(inp) v(inn) v(vdda) i(vdd)
.control
set num_threads=1
set bad = 0
echo "# level_v delay_ns offset_mv" > delay_table.txt
foreach lv 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5
  alterparam lev = $lv
  alterparam fast = 1
  reset
  tran 0.1n 6.2u 0 10n
  let vhalf = v(vdda)/2
  let tout = -1
  meas tran tout when v(out)=vhalf rise=1 from=1.4u
  if tout < 0
    echo "cmp_delay: no rising output crossing at level $lv"
    set bad = 1
  end
  let dns = (tout - 1.31e-6 - 0.15/31.9e3)*1e9
  set dnsv = "$&dns"
  * offset: the trip on the slow ramp after its own auto-zero, against the held input
  alterparam fast = 0
  reset
  tran 1n 3.4u 0 5n
  let vhalf = v(vdda)[0]/2
  let dvd = (v(inp) - v(inn))*1e3
  let ttr = -1
  let omv = 0
  meas tran ttr when v(out)=vhalf rise=1 from=1.4u
  if ttr < 0
    echo "cmp_delay: no output crossing on the slow ramp at level $lv"
    set bad = 1
  else
    meas tran omv find dvd at=ttr
  end
  echo "$lv $dnsv $&omv" >> delay_table.txt
  echo "level $lv delay_ns $dnsv offset_mv $&omv"
end
* supply current at 1.3 V: while zeroing, decided (both states) and its peak as out passes
* mid-rail on a ramp of 0.2 mV per 10 us
alterparam lev = 1.3
alterparam fast = 1
alterparam slope = 200
alterparam below = 0.001
reset
tran 1n 11.5u 0 10n
let idd = -i(vdd)*1e6
let ipk = -1
let ilo = -1
let ihi = -1
let iaz = -1
meas tran iaz avg idd from=0.5u to=0.95u
meas tran ipk max idd from=1.9u to=11u
meas tran ilo avg idd from=1.5u to=1.9u
meas tran ihi avg idd from=11u to=11.5u
meas tran vo_lo find v(out) at=1.9u
let vo_hi = v(out)[length(v(out))-1]
if iaz < 0
  set bad = 1
end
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
* the comparator zeroes for 18 % of the frame (clocks 1260 to 215 of 1280)
let ibal = (iaz - idec)*18/100
echo "idd_ua = $&idec"
echo "idd_az_ua = $&iaz"
echo "idd_peak_ua = $&ipk"
echo "bal_draw_ua = $&ibal"
.endc
.end
