etal lsu bench
*-------------------------------------------------------------------------------
* lsu.sp   level shifters at crossed supplies
*-------------------------------------------------------------------------------
.option method=gear reltol=1e-4
* supplies: separate sources so that each shifter's current is its own
Vdda_u vdda_u 0 {vdd}
Vddd_u vddd_u 0 {vddd}
Vdda_d vdda_d 0 {vdd}
Vddd_d vddd_d 0 {vddd}
Vddd_k vddd_k 0 {vddd}
* etal_lsu: bench pulse -> kit buffer on VDDD -> shifter -> 100 fF on its true output, 50 fF
* on its complement. rrst_h is the heaviest true output: etal_ramp's reset switch and first
* long inverter, etal_cmp's S1 gates and its first long inverter, about 70 fF before wiring
Vin_u pin 0 PULSE(0 {vddd} 100n 1n 1n 300n 800n)
Xbuf lin pin vddd_k 0 sg13g2_buf_1
Xlsu vdda_u vddd_u 0 lin out outb etal_lsu
Cl_out out 0 100f
Cl_outb outb 0 50f
* etal_lsd: comparator-like edges (5 ns), then a slow ramp through mid-rail, into a flop's D
Vin_d din 0 PWL(0 0 150n 0 155n {vdd} 450n {vdd} 455n 0 1000n 0 3000n {vdd} 3200n {vdd})
Xlsd vdda_d vddd_d 0 din dout etal_lsd
Xff q qn clkff dout rstb vddd_k 0 sg13g2_dfrbp_1
Vclkff clkff 0 0
Vrstb rstb 0 {vddd}
.save v(vdda_u) v(vddd_u) v(lin) v(out) v(outb) v(din) v(dout) i(Vdda_u) i(Vddd_u) i(Vdda_d) i(Vddd_d)
.control
set num_threads=1
tran 0.05n 3200n
meas tran vdda_v find v(vdda_u) at=10n
meas tran vddd_v find v(vddd_u) at=10n
let hu = vddd_v/2
let ha = vdda_v/2
* etal_lsu delays: rising and falling edge of in to out and to outb
meas tran tu_r trig v(lin) val=hu rise=1 targ v(out) val=ha rise=1
meas tran tu_f trig v(lin) val=hu fall=1 targ v(out) val=ha fall=1
meas tran tub_r trig v(lin) val=hu rise=1 targ v(outb) val=ha fall=1
meas tran tub_f trig v(lin) val=hu fall=1 targ v(outb) val=ha rise=1
* etal_lsu levels: settled high (in high) and low (in low)
meas tran u_hi find v(out) at=390n
meas tran u_lo find v(out) at=790n
meas tran ub_hi find v(outb) at=790n
meas tran ub_lo find v(outb) at=390n
* etal_lsu static current from VDDA and VDDD, in both settled states
meas tran iu_a1 avg i(Vdda_u) from=350n to=390n
meas tran iu_a0 avg i(Vdda_u) from=750n to=790n
meas tran iu_d1 avg i(Vddd_u) from=350n to=390n
meas tran iu_d0 avg i(Vddd_u) from=750n to=790n
* etal_lsd delays and levels
meas tran td_r trig v(din) val=ha rise=1 targ v(dout) val=hu rise=1
meas tran td_f trig v(din) val=ha fall=1 targ v(dout) val=hu fall=1
meas tran d_hi find v(dout) at=440n
meas tran d_lo find v(dout) at=990n
* etal_lsd supply current while its input passes slowly through mid-rail
let id = -(i(Vdda_d) + i(Vddd_d))
meas tran id_pk max id from=1000n to=3000n
meas tran id_st avg id from=900n to=990n
if (tu_r > 0 & tu_f > 0 & tub_r > 0 & tub_f > 0 & td_r > 0 & td_f > 0)
  let lsu_d = tu_r
  if tu_f > lsu_d
    let lsu_d = tu_f
  end
  if tub_r > lsu_d
    let lsu_d = tub_r
  end
  if tub_f > lsu_d
    let lsu_d = tub_f
  end
  let lsd_d = td_r
  if td_f > lsd_d
    let lsd_d = td_f
  end
  let lsu_sw = u_hi - u_lo
  if (ub_hi - ub_lo) < lsu_sw
    let lsu_sw = ub_hi - ub_lo
  end
  let lsd_sw = d_hi - d_lo
  let ius = abs(iu_a1)
  if abs(iu_a0) > ius
    let ius = abs(iu_a0)
  end
  let iusd = abs(iu_d1)
  if abs(iu_d0) > iusd
    let iusd = abs(iu_d0)
  end
  let lsu_delay_ns = lsu_d*1e9
  let lsd_delay_ns = lsd_d*1e9
  let lsu_swing_frac = lsu_sw/vdda_v
  let lsd_swing_frac = lsd_sw/vddd_v
  let lsu_static_na = (ius + iusd)*1e9
  let lsd_static_na = abs(id_st)*1e9
  let lsd_mid_ua = id_pk*1e6
  let lsu_ok = 0
  if (lsu_sw > 0.9*vdda_v)
    if (lsu_d < 20e-9)
      let lsu_ok = 1
    end
  end
  let lsd_ok = 0
  if (lsd_sw > 0.9*vddd_v)
    if (lsd_d < 40e-9)
      let lsd_ok = 1
    end
  end
  echo "lsu_delay_ns = $&lsu_delay_ns"
  echo "lsd_delay_ns = $&lsd_delay_ns"
  echo "lsu_swing_frac = $&lsu_swing_frac"
  echo "lsd_swing_frac = $&lsd_swing_frac"
  echo "lsu_static_na = $&lsu_static_na"
  echo "lsd_static_na = $&lsd_static_na"
  echo "lsd_mid_ua = $&lsd_mid_ua"
  echo "lsu_ok = $&lsu_ok"
  echo "lsd_ok = $&lsd_ok"
else
  echo "a shifter did not switch: a delay measure failed"
  quit 1
end
.endc
.end
