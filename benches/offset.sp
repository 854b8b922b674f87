etal offset bench
*-------------------------------------------------------------------------------
* offset.sp   buffer and comparator offset over the input range
*-------------------------------------------------------------------------------
.param lev = 1.3
Vdd vdda 0 {vdd}

* bias
Xbias vdda 0 ibb ibc ibr etal_bias
XMLr ibr ibr vdda vdda sg13_hv_pmos w=86u l=4u ng=43 as=14.6p ad=14.6p ps=130u pd=130u

* buffer and sampler; the sampler tracks, so vhold = bout (a held vhold is common to the
* stored and the compared value and leaves the trip as it is)
Vin src 0 {lev}
Rs src bin 1k
Xbuf vdda 0 bin bout bout ibb etal_buf
Xsmp vdda 0 bout vhold vdda 0 etal_smp

* comparator: zeroed from the operating point to 1 us with its ramp input on bout, as the
* balance switch holds it; from 1.3 us (after S2 has opened) bout plus dv, 0.4 mV below and
* rising 0.2 mV/us. The trip is vramp where the output rises: what the channel converts
Vaz az_h 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vazb az_hb 0 pwl(0 0 1u 0 1.005u {vdd})
Vdv dv 0 pwl(0 0 1.3u 0 1.31u -0.4m 5.31u 0.4m)
Bramp ramp 0 V = v(bout) + v(dv)
Rr ramp cinp 1k
Xcmp vdda 0 cinp vhold cout ibc az_h az_hb etal_cmp
Cl cout 0 10f

.nodeset v(bout)={lev} v(vhold)={lev} v(bin)={lev}
.option method=gear reltol=1e-5
.save v(cout) v(cinp) v(bout) v(vdda)
.control
set num_threads=1
set bad = 0
echo "# level_v total_mv buffer_mv" > offset_table.txt
foreach lv 0.2 1.3 1.9 2.4
  alterparam lev = $lv
  reset
  tran 2n 5.4u 0 5n
  let vhalf = v(vdda)[0] / 2
  let ttr = -1
  let vtrip = -1
  let vb = -1
  meas tran ttr when v(cout)=vhalf rise=1 from=1.4u
  if ttr < 0
    echo "offset: no trip within 0.4 mV of the zeroed level at level $lv"
    set bad = 1
  else
    meas tran vtrip find v(cinp) at=ttr
  end
  meas tran vb find v(bout) at=1u
  let tmv = (vtrip - $lv) * 1e3
  let bmv = (vb - $lv) * 1e3
  echo "$lv $&tmv $&bmv" >> offset_table.txt
  echo "level $lv total_mv $&tmv buffer_mv $&bmv"
end
if $bad > 0
  quit 1
end
.endc
.end
