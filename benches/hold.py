#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# hold.py   charge on hold and ramp nodes, crossing time
#-------------------------------------------------------------------------------
from __future__ import annotations

import concurrent.futures as cf
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from channel import (CMP_LOAD, T_CLK, BenchError, env, header_text, kit_drivers,  # noqa: E402
                     need, probe_top, release_hold, run_ngspice, startup_hold, stdcells,
                     supplies, trim_sources)
import conv  # noqa: E402
from etal import hold  # noqa: E402

WORKERS = int(os.environ.get("ETAL_WORKERS", "3"))
LEVELS = [round(0.1 * i, 1) for i in range(1, 26)]
T_SMP = 18e-6                 # smp falls: 17 us of tracking after the supplies are up
T_REL = T_SMP + 16 * T_CLK    # rrst falls 16 clocks later, as at clock 216 of a frame
T_MAX = T_REL + 160e-6        # no crossing by then (half the nominal slope at 2.5 V): fail


def level_deck(header: str, vdd: float, v: float, trim: int) -> str:
    t_from = T_REL + 1e-6       # the ramp switch has closed and the comparator decided low
    t_pre = T_REL - 0.3e-6      # balanced, before the release: the reference of the moves
    return f"""etal hold: one level, {v:.2f} V
{header}
.include {env("SIGNOFF_NETLIST")}
.include {stdcells()}
{probe_top(ROOT)}
Xadc vdda 0 vddd vin smp rrst tst t3 t2 t1 t0 cmp etal_adc_probe
{supplies()}
Vin vin_s 0 pwl(0 0 1u {v:.4f})
* -- bench controls through kit buffers on VDDD (5 ns edges): track, hold, release; trim {trim}
Vsmp psmp 0 PWL(0 0 1u {{vddd}} {T_SMP:.6g} {{vddd}} {T_SMP + 5e-9:.6g} 0)
Vrrst prrst 0 PWL(0 0 1u {{vddd}} {T_REL:.6g} {{vddd}} {T_REL + 5e-9:.6g} 0)
Vtst ptst 0 0
{trim_sources(trim)}
{kit_drivers(("psmp", "prrst", "ptst", "ptr3", "ptr2", "ptr1", "ptr0"))}
* -- the synchroniser flop's input on etal_lsd's output, as in use
{CMP_LOAD}
{startup_hold()}{release_hold(T_REL)}.save v(vdda) v(xadc.smp_h) v(xadc.smp_hb) v(xadc.bout)
+ v(xadc.rrst_h) v(xadc.vhold) v(xadc.vramp) v(xadc.cmp_h) v(xadc.xcmp.azd) v(xadc.xramp.cr)
+ i(v.xadc.vprobe) v(xadc.xbias.na) v(xadc.ib_cmp) v(xadc.ib_ramp)
.control
set num_threads=1
* the run stops once the comparator's output (3.3 V side) passes 90 % of VDDA after the
* release; one that reaches {T_MAX * 1e6:g} us without a decision fails on its measures
stop when v(xadc.cmp_h) > {0.9 * vdd:.4f} when time > {t_from:.6g}
* 40 ns step ceiling after the start-up: against a 10 ns ceiling throughout, the figures at
* typ moved by 0.0005 LSB or clock at most. With 50 ns the step collapsed on etal_bias's
* loop node 0.3 us after the release at typ, 0.8 V (failure 204)
tran 10n {T_MAX:.6g} 0 40n uic
meas tran vdda_v find v(vdda) at={T_SMP - 1e-6:.6g}
let ha = vdda_v/2
meas tran t_smp when v(xadc.smp_h)=ha fall=1 from={T_SMP - 0.5e-6:.6g}
let hb0 = 0.05*vdda_v
let h0 = 0.95*vdda_v
meas tran t_hb0 when v(xadc.smp_hb)=hb0 rise=1 from={T_SMP - 0.5e-6:.6g}
meas tran v_hb0 find v(xadc.bout) when v(xadc.smp_hb)=hb0 rise=1 from={T_SMP - 0.5e-6:.6g}
meas tran t_h0 when v(xadc.smp_h)=h0 fall=1 from={T_SMP - 0.5e-6:.6g}
meas tran v_h0 find v(xadc.bout) when v(xadc.smp_h)=h0 fall=1 from={T_SMP - 0.5e-6:.6g}
meas tran t_rel when v(xadc.rrst_h)=ha fall=1 from={T_REL - 0.5e-6:.6g}
meas tran v_bal find v(xadc.vhold) when v(xadc.rrst_h)=ha fall=1 from={T_REL - 0.5e-6:.6g}
* the auto-zero's end, the comparator's S2 opening: the channel converts bout there, against
* the difference bout - vhold that the comparator stores
meas tran t_az when v(xadc.xcmp.azd)=ha fall=1 from={T_REL - 0.5e-6:.6g}
meas tran b_az find v(xadc.bout) when v(xadc.xcmp.azd)=ha fall=1 from={T_REL - 0.5e-6:.6g}
meas tran h_az find v(xadc.vhold) when v(xadc.xcmp.azd)=ha fall=1 from={T_REL - 0.5e-6:.6g}
meas tran cmp_from find v(xadc.cmp_h) at={t_from:.6g}
let dx = v(xadc.vramp) - v(xadc.vhold) - (b_az - h_az)
meas tran t_x when dx=0 rise=1 from={t_from:.6g}
meas tran v_x find v(xadc.vhold) when dx=0 rise=1 from={t_from:.6g}
meas tran t_dec when v(xadc.cmp_h)=ha rise=1 from={t_from:.6g}
* where a bend of the crossing time could come from (RV-13): the drop across the ramp switch
* at the crossing, the charge into the comparator's ramp input from before the release to
* the crossing, and the bias lines' moves over the same span
let q_in = integ(i(v.xadc.vprobe))
meas tran cr_x find v(xadc.xramp.cr) when dx=0 rise=1 from={t_from:.6g}
meas tran vr_x find v(xadc.vramp) when dx=0 rise=1 from={t_from:.6g}
meas tran q_pre find q_in at={t_pre:.6g}
meas tran q_x find q_in when dx=0 rise=1 from={t_from:.6g}
meas tran na_pre find v(xadc.xbias.na) at={t_pre:.6g}
meas tran na_x find v(xadc.xbias.na) when dx=0 rise=1 from={t_from:.6g}
meas tran ibc_pre find v(xadc.ib_cmp) at={t_pre:.6g}
meas tran ibc_x find v(xadc.ib_cmp) when dx=0 rise=1 from={t_from:.6g}
meas tran ibr_pre find v(xadc.ib_ramp) at={t_pre:.6g}
meas tran ibr_x find v(xadc.ib_ramp) when dx=0 rise=1 from={t_from:.6g}
.endc
.end
"""


MEASURES = ("vdda_v", "t_smp", "t_hb0", "v_hb0", "t_h0", "v_h0", "t_rel", "v_bal", "t_az", "b_az",
            "h_az", "cmp_from", "t_x", "v_x", "t_dec", "cr_x", "vr_x", "q_pre", "q_x", "na_pre",
            "na_x", "ibc_pre", "ibc_x", "ibr_pre", "ibr_x")


def run_level(folder: str, header: str, vdd: float, v: float, trim: int) -> dict:
    name = f"level_{v:.1f}V"
    vals = run_ngspice(os.path.join(folder, name), "hold.sp", level_deck(header, vdd, v, trim))
    for k in MEASURES:
        need(vals, k, name)
    vals["t_ref"], vals["v_ref"] = hold.held_reference(vals["t_hb0"], vals["v_hb0"],
                                                       vals["t_h0"], vals["v_h0"])
    if not (vals["t_ref"] < vals["t_smp"] < vals["t_rel"] < vals["t_az"] < vals["t_x"]
            < vals["t_dec"]):
        raise BenchError(f"{name}: events out of order (gate starts to open, smp fall, release, "
                         f"S2 opens, crossing, decision): {vals['t_ref']:.4g} {vals['t_smp']:.4g} "
                         f"{vals['t_rel']:.4g} {vals['t_az']:.4g} {vals['t_x']:.4g} "
                         f"{vals['t_dec']:.4g} s")
    if vals["cmp_from"] > vals["vdda_v"] / 2:
        raise BenchError(f"{name}: the comparator has not decided low 1 us after the release "
                         f"(cmp_h {vals['cmp_from']:.3f} V): its crossing would be missed")
    return vals


def main() -> int:
    folder = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    env("SIGNOFF_NETLIST")
    header = header_text()
    # the corner's searched code (RV-12): the ramp in use, not typical's code at every corner
    trim, _ = conv.trim_required(os.path.join(folder, "trim"), header)
    print(f"trim_code = {trim}")
    res: dict[float, dict] = {}
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = {pool.submit(run_level, folder, header, vdd, v, trim): v for v in LEVELS}
        for f in cf.as_completed(futs):
            res[futs[f]] = f.result()

    table = os.path.join(folder, "hold_table.txt")
    with open(table, "w") as fh:
        fh.write("# etal hold: bout at S2's opening (V), hold error vhold(crossing) - vhold(S2 "
                 "opens) (V), crossing time from the release (s)\n")
        for v in LEVELS:
            r = res[v]
            fh.write(f"{r['b_az']:.9f} {r['v_x'] - r['h_az']:.9e} {r['t_x'] - r['t_rel']:.9e}\n")
    levels, dv, tx = hold.read_table(table)
    ped = [res[v]["v_bal"] - res[v]["v_ref"] for v in LEVELS]
    bal = [res[v]["v_x"] - res[v]["v_bal"] for v in LEVELS]
    stored = [res[v]["b_az"] - res[v]["h_az"] for v in LEVELS]
    tdec = [res[v]["t_dec"] - res[v]["t_rel"] for v in LEVELS]
    _, slope_t, resid = hold.line_fit(levels, tx)
    for v, d, t, p, st, td, r in zip(LEVELS, dv, tx, ped, stored, tdec, resid):
        print(f"# {v:.1f} V: hold error {d * 1e3:+.4f} mV (stored bout - vhold {st * 1e3:+.4f},"
              f" sampler pedestal {p * 1e3:+.4f}), crossing {t * 1e6:.4f} us"
              f" ({r / hold.T_CLK:+.4f} clock off the line), decision {(td - t) * 1e9:.1f} ns"
              f" later")
    for v in LEVELS:
        r = res[v]
        print(f"# {v:.1f} V at the crossing: cr - vramp {(r['cr_x'] - r['vr_x']) * 1e3:+.4f} mV,"
              f" charge into the comparator's ramp input since the release"
              f" {(r['q_x'] - r['q_pre']) * 1e15:+.2f} fC, moves since: na"
              f" {(r['na_x'] - r['na_pre']) * 1e3:+.4f} mV, ib_cmp"
              f" {(r['ibc_x'] - r['ibc_pre']) * 1e3:+.4f} mV, ib_ramp"
              f" {(r['ibr_x'] - r['ibr_pre']) * 1e3:+.4f} mV")
    s2 = [(res[v]["t_az"] - res[v]["t_rel"]) * 1e9 for v in LEVELS]
    print(f"# S2 opens {min(s2):.1f} to {max(s2):.1f} ns after rrst_h falls")
    print(f"hold_nl_lsb = {hold.nonlinear_part(levels, dv, hold.LSB_V):.4f}")
    print(f"tcross_nl_lsb = {hold.nonlinear_part(levels, tx, hold.T_CLK):.4f}")
    print(f"hold_bal_nl_lsb = {hold.nonlinear_part(levels, bal, hold.LSB_V):.4f}")
    print(f"hold_ped_nl_lsb = {hold.nonlinear_part(levels, ped, hold.LSB_V):.4f}")
    print(f"tdec_nl_lsb = {hold.nonlinear_part(levels, tdec, hold.T_CLK):.4f}")
    print(f"hold_worst_v = {hold.worst_level(levels, dv):.1f}")
    print(f"tcross_worst_v = {hold.worst_level(levels, tx):.1f}")
    print(f"pedestal_mean_mv = {sum(ped) / len(ped) * 1e3:.4f}")
    print(f"ramp_slope_v_per_us = {1e-6 / slope_t:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as exc:
        print(f"hold: {exc}", file=sys.stderr)
        sys.exit(1)
