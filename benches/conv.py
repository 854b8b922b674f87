#!/usr/bin/env python3
"""etal conv: the whole channel converts in transistors with the controller acting.

How (architecture, "Benches"; DR-1, 2, 4, 11, 12):
1. Trim search on the ramp alone. The channel (Xadc) runs with bench controls: the sampler
   tracks, the ramp is held in reset, then rrst falls (through a kit buffer and etal_lsu, as in
   use) and the ramp runs on C_R, loaded by the comparator. A binary search over the 4-bit trim
   finds the lowest code (lowest slope) whose ramp reaches 2.6 V within 1040 clocks of the
   release: 20 clocks of lead plus 1024 counts, less about 4 clocks of fixed delay (comparator,
   etal_lsd, the two-flop synchroniser). The top of the range is then never lost and the gain
   lies between 0 and one trim step above nominal.
2. One frame a level, each a separate ngspice run of the channel with etal_ctrl acting through
   d_cosim: 0, 0.1, 0.2, 1.3, 1.9, 2.4, 2.5, 2.8 V, VDDA/2, and test mode (input pin at 0.2 V,
   the divider selected). The supplies rise from 0 V, reset is released at 4 us, and the first
   frame converts; its code is read when it updates at clock 1260 (the first frame raises no
   eoc, which is the logic bench's to check). Beside each integer code the bench prints the
   fractional code: the time at which the comparator output (3.3 V side) rises through VDDA/2,
   after the start of count 0, over the clock period. The output sits high while balanced and
   falls at the release; the search for its rise starts 10 clocks after the release (the ramp
   is then near 25 mV, below count 0), so the release's own transient is not taken for a
   crossing.

Prints the trim, each level's code and fractional code, code_err_1v3_lsb (|code(1.3 V) - 502|),
lin_err_lsb (endpoint fit through 0.2 and 2.4 V, worst of 1.3 and 1.9 V, integer codes) and
lin_err_frac_lsb (the same on fractional codes), tst_diff_lsb (test-mode code against the code
of VDDA/2 at the pin), div_mid_err_lsb (divider midpoint at the buffer input against VDDA/2),
code_0v1 and code_2v5 (DR-2: 8 or more, 1015 or less), zero_reads_0, over_reads_1023 and
rises_strictly (DR-1). A failed run, measure or check exits non-zero.

The controller's clock enters as a d_source event list (the 12.8 MHz edges): an analog pulse
through an adc_bridge puts four breakpoints a clock into the analog time step (34 k time points
a frame, 100 s). With the events alone and a 20 ns time-step ceiling a frame takes about 45 s;
the controller's bridges then need edges of 3 ns (controls, into the kit buffers) and 10 ns (code
bits), or the step collapses at clock 1260, where they all switch (doc/failures/701).

A mismatch sample (the conv_linearity_mismatch row) runs the trim search and the frames of
0.2, 1.3, 1.9 and 2.4 V only, and prints the linearity figures.

Frames run in a fixed pool of WORKERS ngspice processes (5; ETAL_WORKERS sets fewer on a shared
machine), one thread and one folder each.
"""
from __future__ import annotations

import concurrent.futures as cf
import math
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from channel import (CMP_LOAD, T_CLK, T0, BenchError, adc_instance, build_controller,  # noqa: E402
                     controller, env, header_text, includes, kit_drivers, need, run_ngspice,
                     supplies, trim_sources, write_clock)
from etal import linearity  # noqa: E402

WORKERS = int(os.environ.get("ETAL_WORKERS", "5"))
TRIM_LIMIT_CLOCKS = 1040     # release to 2.6 V, clocks
V_TOP = 2.6
LEVELS = [0.0, 0.1, 0.2, 1.3, 1.9, 2.4, 2.5, 2.8]
LIN_LEVELS = [0.2, 1.3, 1.9, 2.4]       # the endpoint fit and the judged levels

# ---- trim search ------------------------------------------------------------------------------

T_REL = 20e-6                # rrst released (bench control), after 18 us of tracking


def trim_deck(header: str, trim: int, window: int) -> str:
    t_stop = T_REL + window * T_CLK
    return f"""etal conv trim search: ramp release to {V_TOP} V at trim {trim}
{header}
{includes(ROOT)}
{adc_instance()}{supplies()}
Vin vin_s 0 pwl(0 0 1u 1.3)
* -- bench controls through kit buffers on VDDD (5 ns edges): track, hold, release
Vsmp psmp 0 PWL(0 0 1u {{vddd}} 18u {{vddd}} 18.005u 0)
Vrrst prrst 0 PWL(0 0 1u {{vddd}} {T_REL:g} {{vddd}} {T_REL + 5e-9:g} 0)
Vtst ptst 0 0
{trim_sources(trim)}
{kit_drivers(("psmp", "prrst", "ptst", "ptr3", "ptr2", "ptr1", "ptr0"))}
{CMP_LOAD}
.save v(rrst) v(xadc.vramp) v(vddd)
.control
set num_threads=1
tran 10n {t_stop:.6g} 0 20n uic
meas tran vddd_v find v(vddd) at=10u
let hd = vddd_v/2
meas tran t_rel when v(rrst)=hd fall=1
meas tran t_top when v(xadc.vramp)={V_TOP} rise=1 from={T_REL}
meas tran v_end find v(xadc.vramp) at={t_stop - 1e-7:.6g}
.endc
.end
"""


def ramp_clocks(folder: str, header: str, trim: int, window: int = TRIM_LIMIT_CLOCKS + 60) -> float:
    """Clocks from the release to the ramp reaching 2.6 V at a trim code (inf: not within a
    run of `window` clocks after the release)."""
    vals = run_ngspice(os.path.join(folder, f"trim_{trim:02d}"), "trim.sp",
                       trim_deck(header, trim, window),
                       may_fail=("t_top",))
    t_rel = need(vals, "t_rel", f"trim {trim}")
    if "t_top" not in vals:
        need(vals, "v_end", f"trim {trim}")       # the run reached its end: the ramp is short
        return math.inf
    return (vals["t_top"] - t_rel) / T_CLK


def trim_search(folder: str, header: str) -> tuple[int, dict[int, float]]:
    """Lowest trim code whose ramp reaches 2.6 V within TRIM_LIMIT_CLOCKS (binary search: the
    slope rises with the code). Returns (code, {code: clocks}); code 15 if none reaches."""
    seen: dict[int, float] = {}
    lo, hi = 0, 15
    while lo < hi:
        mid = (lo + hi) // 2
        seen[mid] = ramp_clocks(folder, header, mid)
        if seen[mid] <= TRIM_LIMIT_CLOCKS:
            hi = mid
        else:
            lo = mid + 1
    if lo not in seen:
        seen[lo] = ramp_clocks(folder, header, lo)
    return lo, seen


# ---- frames -----------------------------------------------------------------------------------

def frame_deck(header: str, ctrl_lib: str, trim: int, vin: str, tst: int, label: str,
               clock_file: str) -> str:
    t_code = T0 + 1262 * T_CLK
    t_stop = t_code + 0.2e-6
    write_clock(clock_file, t_stop)
    t_rel = T0 + 216 * T_CLK
    t_trk = T0 + 199.5 * T_CLK          # last half clock of tracking
    return f"""etal conv frame: {label}
{header}
{includes(ROOT)}
{adc_instance()}{supplies()}
Vin vin_s 0 pwl(0 0 1u {vin})
{controller(ctrl_lib, tst, trim, clock_file)}
.save v(code) v(xadc.cmp_h) v(xadc.bin) v(xadc.vhold) v(vdda) v(vin) v(rrst) v(smp) v(vddd)
.control
set num_threads=1
tran 20n {t_stop:.6g} 0 20n uic
meas tran vdda_v find v(vdda) at={t_trk:.6g}
meas tran vddd_v find v(vddd) at={t_trk:.6g}
let hd = vddd_v/2
meas tran t_smp_f when v(smp)=hd fall=1 from={T0:.6g}
meas tran t_rrst_f when v(rrst)=hd fall=1 from={T0:.6g}
meas tran t_rrst_r when v(rrst)=hd rise=1 from={t_rel:.6g}
meas tran code find v(code) at={t_code:.6g}
meas tran v_bin find v(xadc.bin) at={t_trk:.6g}
meas tran v_hold find v(xadc.vhold) at={t_rel:.6g}
let ha = vdda_v/2
meas tran t_x when v(xadc.cmp_h)=ha rise=1 from={t_rel + 10 * T_CLK:.6g}
.endc
.end
"""


def run_frame(folder: str, header: str, ctrl_lib: str, trim: int, name: str, vin: str, tst: int) -> dict:
    run_dir = os.path.join(folder, f"frame_{name}")
    os.makedirs(run_dir, exist_ok=True)
    vals = run_ngspice(run_dir, "frame.sp",
                       frame_deck(header, ctrl_lib, trim, vin, tst, name,
                                  os.path.join(run_dir, "clock.txt")), may_fail=("t_x",))
    for k in ("vdda_v", "code", "v_bin", "v_hold", "t_smp_f", "t_rrst_f", "t_rrst_r"):
        need(vals, k, f"frame {name}")
    # the controller's own frame, read on its buffered outputs: the ramp runs 1044 clocks
    # (clocks 216 to 1259) and the sampler opens 16 clocks before the ramp's release
    vals["clocks_ramp"] = (vals["t_rrst_r"] - vals["t_rrst_f"]) / T_CLK
    vals["clocks_hold"] = (vals["t_rrst_f"] - vals["t_smp_f"]) / T_CLK
    if abs(vals["clocks_ramp"] - 1044) > 0.1 or abs(vals["clocks_hold"] - 16) > 0.1:
        raise BenchError(f"frame {name}: the controller's frame is off: ramp {vals['clocks_ramp']:.2f}"
                         f" clocks (1044), hold {vals['clocks_hold']:.2f} clocks (16)")
    c = vals["code"]
    if abs(c - round(c)) > 0.01 or not 0 <= c <= 1023:
        raise BenchError(f"frame {name}: the code read back is not a 10-bit integer: {c}")
    vals["code"] = float(round(c))
    if "t_x" in vals:
        # count 0 begins 20 clocks after the ramp's release (the edge that drops rrst)
        vals["code_frac"] = (vals["t_x"] - vals["t_rrst_f"]) / T_CLK - 20.0
    return vals


def main() -> int:
    folder = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    header = header_text()
    ctrl_lib = build_controller(folder, ROOT)

    trim, seen = trim_search(folder, header)
    for k in sorted(seen):
        print(f"# trim {k}: release to {V_TOP} V in {seen[k]:.1f} clocks (limit {TRIM_LIMIT_CLOCKS})")
    if seen[trim] > TRIM_LIMIT_CLOCKS:
        print(f"# trim: no code reaches {V_TOP} V in time; code 15 kept")
    print(f"trim_code = {trim}")
    print(f"trim_clocks = {seen[trim]:.2f}")

    # a mismatch sample (signoff's header names the kit's *_mismatch libraries) is judged on
    # the linearity row alone: it runs the four levels of the endpoint fit and 1.3 / 1.9 V
    sample = "_mismatch" in header
    levels = LIN_LEVELS if sample else LEVELS
    jobs = [(f"{v:.1f}V", f"{v:g}", 0) for v in levels]
    if not sample:
        jobs.append(("half_vdda", f"{vdd / 2:.6g}", 0))
        jobs.append(("test_mode", "0.2", 1))
    res: dict[str, dict] = {}
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = {pool.submit(run_frame, folder, header, ctrl_lib, trim, n, v, t): n
                for n, v, t in jobs}
        for f in cf.as_completed(futs):
            res[futs[f]] = f.result()

    codes = {v: res[f"{v:.1f}V"]["code"] for v in levels}
    frac = {v: res[f"{v:.1f}V"]["code_frac"] for v in levels if "code_frac" in res[f"{v:.1f}V"]}
    for name, _, _ in jobs:
        r = res[name]
        cf_txt = f"{r['code_frac']:.3f}" if "code_frac" in r else "none"
        print(f"# {name}: code {int(r['code'])}, crossing {cf_txt} clocks after count 0, "
              f"buffer input {r['v_bin']:.5f} V, held {r['v_hold']:.5f} V")
    for v in levels:
        tag = f"{v:.1f}".replace(".", "v")
        print(f"code_{tag} = {int(codes[v])}")
        if v in frac:
            print(f"code_frac_{tag} = {frac[v]:.4f}")

    for v in LIN_LEVELS:
        if v not in frac:
            raise BenchError(f"no comparator crossing in the count window at {v} V")
    print(f"lin_err_lsb = {linearity.lin_err(codes):.4f}")
    print(f"lin_err_frac_lsb = {linearity.lin_err(frac):.4f}")
    if sample:
        print("# mismatch sample: the levels of the linearity row only")
        return 0
    lsb = linearity.LSB_V
    print(f"code_err_1v3_lsb = {linearity.code_error(codes[1.3], 1.3):.0f}")
    print(f"code_err_1v3_frac_lsb = {abs(frac[1.3] - linearity.ideal_code(1.3)):.3f}")
    tst = res["test_mode"]
    half = res["half_vdda"]
    print(f"code_test_mode = {int(tst['code'])}")
    print(f"code_half_vdda = {int(half['code'])}")
    print(f"tst_diff_lsb = {abs(tst['code'] - half['code']):.0f}")
    print(f"div_mid_err_lsb = {abs(tst['v_bin'] - tst['vdda_v'] / 2) / lsb:.4f}")
    print(f"code_0v1 = {int(codes[0.1])}")
    print(f"code_2v5 = {int(codes[2.5])}")
    print(f"zero_reads_0 = {int(codes[0.0] == 0)}")
    print(f"over_reads_1023 = {int(codes[2.8] == 1023)}")
    print(f"rises_strictly = {int(linearity.rises_strictly(codes))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as exc:
        print(f"conv: {exc}", file=sys.stderr)
        sys.exit(1)
