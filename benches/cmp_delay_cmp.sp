etal cmp_delay_cmp bench
*-------------------------------------------------------------------------------
* cmp_delay_cmp.sp   the drawn comparator alone: delay after its auto-zero
*-------------------------------------------------------------------------------
.include ip/etal_bias.spice
.param lev=1.3 slope=31.9e3 below=0.15
Vdd vdda 0 {vdd}
* bias: etal_bias (schematic) as in the channel; its ib_cmp sinks from the comparator's ib,
* its other two outputs end in PMOS diodes of the size that etal_buf and etal_ramp end them in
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
* ramp input through 1 kOhm: on the level until 1.3 us (S2 has opened by 1.2 us at every
* corner), then from 150 mV below it at 31.9 mV/us
Vr ramp 0 pwl(0 {lev} 1.3u {lev} 1.31u {lev-below} 11.31u {lev-below+slope*10u})
Rr ramp inp 1k
* time steps: 10 ns at most, and 0.5 ns from 5.98 to 6.1 us, where the output edge falls
* (the ramp reaches the level at 6.012 us)
Vbp bp 0 pulse(0 1m 5.98u 0.5n 0.5n 0 1n 120)
Rbp bp 0 1meg
X1 vdda 0 inp inn out ib az_h az_hb etal_cmp
* next stage: etal_lsd's first inverter gate, about 10 fF
Cl out 0 10f
.options method=gear reltol=1e-4
.save v(out) v(vdda)
.control
set num_threads=1
set bad = 0
let dmax = 0
let dmin = 1e3
* the range's ends, where one input pair works alone, and two levels where both do
foreach lv 0.1 0.5 1.3 2.5
  alterparam lev = $lv
  reset
  tran 0.1n 6.2u 0 10n
  let vhalf = v(vdda)/2
  let tout = -1
  meas tran tout when v(out)=vhalf rise=1 from=1.4u
  if tout < 0
    echo "cmp_delay_cmp: no rising output crossing at level $lv"
    set bad = 1
  else
    let dns = (tout - 1.31e-6 - 0.15/31.9e3)*1e9
    echo "level $lv delay_ns $&dns"
    if dns > dmax
      let dmax = dns
    end
    if dns < dmin
      let dmin = dns
    end
  end
end
if $bad > 0
  quit 1
end
let dchg = dmax - dmin
echo "delay_max_ns = $&dmax"
echo "delay_change_ns = $&dchg"
.endc
.end
