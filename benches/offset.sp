etal offset bench
*-------------------------------------------------------------------------------
* offset.sp   buffer and comparator offset over the input range
*-------------------------------------------------------------------------------
.param lev = 1.3
Vdd vdda 0 {vdd}

* bias
Xbias vdda 0 ibb ibc ibr etal_bias
XMLr ibr ibr vdda vdda sg13_hv_pmos w=86u l=4u ng=43 as=14.6p ad=14.6p ps=130u pd=130u

* buffer and sampler
Vin src 0 {lev}
Rs src bin 1k
Xbuf vdda 0 bin bout bout ibb etal_buf
Xsmp vdda 0 bout vhold vdda 0 etal_smp

* comparator
Vr ramp 0 {lev}
Rr ramp cinp 1k
Xcmp vdda 0 cinp vhold cout ibc etal_cmp
Cl cout 0 10f

.nodeset v(bout)={lev} v(vhold)={lev} v(bin)={lev}
.option method=gear reltol=1e-5
.save v(cout) v(vhold) v(vdda)
.control
set num_threads=1
set bad = 0
echo "# level_v total_mv buffer_mv" > offset_table.txt
foreach lv 0.2 1.3 1.9 2.4
  alterparam lev = $lv
  reset
  let lo = $lv - 0.04
  let hi = $lv + 0.04
  dc vr $&lo $&hi 50u
  let vhalf = v(vdda)[0] / 2
  let vtrip = -1
  meas dc vtrip when v(cout)=vhalf rise=1
  if vtrip < 0
    echo "offset: no trip within 40 mV at level $lv"
    set bad = 1
  end
  let vh = v(vhold)[0]
  let tmv = (vtrip - $lv) * 1e3
  let bmv = (vh - $lv) * 1e3
  echo "$lv $&tmv $&bmv" >> offset_table.txt
  echo "level $lv total_mv $&tmv buffer_mv $&bmv"
end
if $bad > 0
  quit 1
end
.endc
.end
