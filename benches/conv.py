#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# conv.py   transistor conversion frames with the controller acting
#-------------------------------------------------------------------------------
from __future__ import annotations

import concurrent.futures as cf
import math
import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from channel import (CMP_LOAD, T_CLK, T0, BenchError, adc_instance, build_controller,  # noqa: E402
                     controller, edge_breakpoints, env, frame_holds, header_text, includes,
                     kit_drivers, need, release_hold, run_ngspice, startup_hold, supplies,
                     trim_sources, write_clock)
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
{startup_hold()}{release_hold(T_REL)}.save v(rrst) v(xadc.vramp) v(vddd)
.control
set num_threads=1
* the run stops at the first point past {V_TOP} V; one that never gets there runs to the end
stop when v(xadc.vramp) > {V_TOP} when time > {T_REL}
* 100 ns step ceiling on the ramp: the release to {V_TOP} V moves under 0.2 ns against 20 ns
tran 10n {t_stop:.6g} 0 100n uic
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
                       trim_deck(header, trim, window), may_fail=("t_top", "v_end"))
    t_rel = need(vals, "t_rel", f"trim {trim}")
    if "t_top" not in vals:
        need(vals, "v_end", f"trim {trim}")       # the run reached its end: the ramp is short
        return math.inf
    return (vals["t_top"] - t_rel) / T_CLK


def trim_search(folder: str, header: str,
                seen: dict[int, float] | None = None) -> tuple[int, dict[int, float]]:
    """Lowest trim code whose ramp reaches 2.6 V within TRIM_LIMIT_CLOCKS (binary search: the
    slope rises with the code). `seen` holds runs already made. Returns (code, {code:
    clocks}); code 15 if none reaches."""
    seen = dict(seen or {})
    lo, hi = 0, 15
    while lo < hi:
        mid = (lo + hi) // 2
        if mid not in seen:
            seen[mid] = ramp_clocks(folder, header, mid)
        if seen[mid] <= TRIM_LIMIT_CLOCKS:
            hi = mid
        else:
            lo = mid + 1
    if lo not in seen:
        seen[lo] = ramp_clocks(folder, header, lo)
    return lo, seen


def trim_walk(folder: str, header: str, start: int,
              seen: dict[int, float] | None = None) -> tuple[int, dict[int, float]]:
    """The same code as trim_search, found by walking from `start`: down while the code below
    reaches 2.6 V in time, or up while the code does not (two ramp runs when `start` is right,
    against four or five of the binary search). `seen` holds runs already made. Returns
    (code, {code: clocks}); code 15 if none reaches."""
    seen = dict(seen or {})
    if not 0 <= start <= 15:
        raise BenchError(f"trim walk: start code {start} outside 0 to 15")

    def reaches(k: int) -> bool:
        if k not in seen:
            seen[k] = ramp_clocks(folder, header, k)
        return seen[k] <= TRIM_LIMIT_CLOCKS

    code = start
    if reaches(code):
        while code > 0 and reaches(code - 1):
            code -= 1
    else:
        while not reaches(code) and code < 15:
            code += 1
    return code, seen


TRIM_STEP = 1.0485           # the trim's nominal step, for the walk's first guess only

# where a walk starts: the code that the corner's transistors and passives have searched
# (typical 7, slow 11, fast 4). A wrong start costs ramp runs, never the code: the walk finds
# the lowest code that reaches whatever the start
LIKELY_CODE = {("tt", "typ"): 7, ("ss", "wcs"): 11, ("ff", "bcs"): 4}
_LIB = re.compile(r"(?m)^\.lib\s+\S*corner(MOShv|RES)\.lib\s+(mos|res)_([a-z]+)")


def likely_code(header: str) -> int:
    """The first code of a trim walk for the header's corner: LIKELY_CODE by its HV MOS and
    rppd libraries (a mismatch library counts as its corner's), else code 7, the middle."""
    libs = {kind: name for kind, _, name in _LIB.findall(header)}
    return LIKELY_CODE.get((libs.get("MOShv"), libs.get("RES")), 7)


def trim_find(folder: str, header: str) -> tuple[int, dict[int, float]]:
    """trim_search's code in fewer ramp runs: a ramp at the corner's likely code, then a walk
    from the code its clocks predict at steps of 4.85 % (two runs when the guess is right,
    against four or five), or the binary search when that code does not reach 2.6 V within its
    run."""
    first = likely_code(header)
    seen = {first: ramp_clocks(folder, header, first)}
    if not math.isfinite(seen[first]):
        return trim_search(folder, header, seen)
    start = first + math.ceil(math.log(seen[first] / TRIM_LIMIT_CLOCKS) / math.log(TRIM_STEP))
    return trim_walk(folder, header, min(max(start, 0), 15), seen)


def trim_required(folder: str, header: str) -> tuple[int, dict[int, float]]:
    """trim_find, each ramp run printed as a comment; a bench that needs a code whose ramp
    reaches V_TOP in time fails (BenchError) when none does."""
    trim, seen = trim_find(folder, header)
    for k in sorted(seen):
        print(f"# trim {k}: release to {V_TOP} V in {seen[k]:.1f} clocks")
    if seen[trim] > TRIM_LIMIT_CLOCKS:
        raise BenchError(f"no trim code reaches {V_TOP} V in time")
    return trim, seen

# ---- frames -----------------------------------------------------------------------------------

# the frames' step ceiling after the start-up: against 20 ns, 50 ns moved the crossings of
# the typical frames by under 0.001 clock with the same codes
FRAME_CEILING = "50n"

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
{controller(ctrl_lib, tst, trim, clock_file)}{edge_breakpoints(t_stop)}
{startup_hold()}{frame_holds(t_stop)}.save v(code) v(xadc.cmp_h) v(xadc.bin) v(xadc.vhold) v(vdda)
+ v(vin) v(rrst) v(smp) v(vddd)
.control
set num_threads=1
* {FRAME_CEILING} step ceiling after the start-up (doc/failures/701 for the frame's edges)
tran 20n {t_stop:.6g} 0 {FRAME_CEILING} uic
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


# ---- a second frame after a late supply and a full-scale step (RV-7, RV-8) -------------------

VDDA_LATE = 20e-6            # VDDA starts to rise 20 us after VDDD, with rst_n released at 4 us
V_FULL = 2.8                 # frame 1 converts over-range: the ramp runs to its top


def sequence_deck(header: str, ctrl_lib: str, trim: int, clock_file: str) -> str:
    t_step = T0 + 1270 * T_CLK           # the input falls to 1.3 V in frame 1's ramp reset
    t_end1 = T0 + 1279.5 * T_CLK
    t_eoc2 = T0 + (1280 + 1260.5) * T_CLK
    t_code = T0 + (1280 + 1262) * T_CLK
    t_stop = t_code + 0.2e-6
    write_clock(clock_file, t_stop)
    return f"""etal conv: late VDDA, full-scale frame, then 1.3 V
{header}
{includes(ROOT)}
{adc_instance()}{supplies(vdda_late=VDDA_LATE)}
Vin vin_s 0 pwl(0 0 {VDDA_LATE:.6g} 0 {VDDA_LATE + 1e-6:.6g} {V_FULL} {t_step:.6g} {V_FULL} {t_step + 1e-7:.6g} 1.3)
{controller(ctrl_lib, 0, trim, clock_file)}{edge_breakpoints(t_stop)}
{startup_hold()}{frame_holds(t_stop)}.save v(code) v(eoc) v(vdda) v(vddd)
.control
set num_threads=1
tran 20n {t_stop:.6g} 0 {FRAME_CEILING} uic
meas tran eoc_frame1 max v(eoc) from={T0:.6g} to={t_end1:.6g}
meas tran code_frame1 find v(code) at={T0 + 1262 * T_CLK:.6g}
meas tran eoc_frame2 find v(eoc) at={t_eoc2:.6g}
meas tran code find v(code) at={t_code:.6g}
.endc
.end
"""


def run_sequence(folder: str, header: str, ctrl_lib: str, trim: int) -> dict:
    """Frame 1 sees VDDA come up 20 us after VDDD and the controller, and converts 2.8 V; frame 2
    converts 1.3 V. Frame 1 must raise no eoc (the bias is still settling) and frame 2 must."""
    run_dir = os.path.join(folder, "sequence")
    os.makedirs(run_dir, exist_ok=True)
    vals = run_ngspice(run_dir, "sequence.sp",
                       sequence_deck(header, ctrl_lib, trim, os.path.join(run_dir, "clock.txt")))
    for k in ("eoc_frame1", "code_frame1", "eoc_frame2", "code"):
        need(vals, k, "sequence")
    if vals["eoc_frame1"] > 0.5:
        raise BenchError("sequence: eoc rose in the first frame after reset, with VDDA still settling")
    if vals["eoc_frame2"] < 0.5:
        raise BenchError("sequence: no eoc at clock 1260 of the second frame")
    c = vals["code"]
    if abs(c - round(c)) > 0.01 or not 0 <= c <= 1023:
        raise BenchError(f"sequence: the code read back is not a 10-bit integer: {c}")
    vals["code"] = float(round(c))
    return vals


def main() -> int:
    folder = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    header = header_text()
    ctrl_lib = build_controller(folder, ROOT)

    trim, seen = trim_find(folder, header)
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
        if not sample:
            futs[pool.submit(run_sequence, folder, header, ctrl_lib, trim)] = "sequence"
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
    seq = res["sequence"]
    print(f"# sequence: VDDA {VDDA_LATE * 1e6:g} us after VDDD, frame 1 at {V_FULL} V reads"
          f" {int(round(seq['code_frame1']))} without eoc, frame 2 at 1.3 V reads {int(seq['code'])}")
    print(f"code_second_1v3 = {int(seq['code'])}")
    print(f"second_frame_diff_lsb = {abs(seq['code'] - codes[1.3]):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as exc:
        print(f"conv: {exc}", file=sys.stderr)
        sys.exit(1)
