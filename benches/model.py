#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# model.py   channel model: tables, histogram and agreement
#-------------------------------------------------------------------------------
from __future__ import annotations

import concurrent.futures as cf
import fcntl
import os
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from channel import (CMP_LOAD, T_CLK, BenchError, breakpoint_source, build_controller,  # noqa: E402
                     env, header_text, kit_drivers, need, probe_top, run_ngspice, stdcells,
                     supplies, startup_steps, trim_sources)
import conv  # noqa: E402
import noise as noise_bench  # noqa: E402
from etal import histogram, linearity, model_tables, noise, table  # noqa: E402

WORKERS = int(os.environ.get("ETAL_WORKERS", "2"))
V_AGREE = 1.3
LEVELS = [round(0.05 + 0.1 * k, 2) for k in range(28)]     # 0.05 to 2.75 V
RAMP_DT = 10e-9
RAMP_CLOCKS = 1100           # table length after the release, clocks
HITS_PER_CODE = 100          # 20 a code leaves 0.3 LSB of sampling noise in the worst DNL
V_HIST = (0.0, 2.9)
SEED = 1
MODEL_BIN = os.path.join(ROOT, "build", "model", "etal_hist")

# ---- effective ramp ---------------------------------------------------------------------------

T_SMP = 18e-6                # as conv's trim deck: smp falls, then rrst 2 us later
T_REL = 20e-6


def ramp_deck(header: str, trim: int) -> str:
    t_stop = T_REL + RAMP_CLOCKS * T_CLK + 0.1e-6
    return f"""etal model: effective ramp at trim {trim}, balanced at {V_AGREE} V
{header}
.include {env("SIGNOFF_NETLIST")}
.include {stdcells()}
{probe_top(ROOT)}
Xadc vdda 0 vddd vin smp rrst tst t3 t2 t1 t0 cmp etal_adc_probe
{supplies()}
Vin vin_s 0 pwl(0 0 1u {V_AGREE})
* -- bench controls through kit buffers on VDDD (5 ns edges): track, hold, release
Vsmp psmp 0 PWL(0 0 1u {{vddd}} {T_SMP:g} {{vddd}} {T_SMP + 5e-9:g} 0)
Vrrst prrst 0 PWL(0 0 1u {{vddd}} {T_REL:g} {{vddd}} {T_REL + 5e-9:g} 0)
Vtst ptst 0 0
{trim_sources(trim)}
{kit_drivers(("psmp", "prrst", "ptst", "ptr3", "ptr2", "ptr1", "ptr0"))}
{CMP_LOAD}
{startup_steps()}.save v(rrst) v(vddd) v(xadc.xramp.cr) i(v.xadc.vprobe)
.control
set num_threads=1
tran 10n {t_stop:.6g} 0 20n uic
meas tran vddd_v find v(vddd) at=10u
let hd = vddd_v/2
meas tran t_rel when v(rrst)=hd fall=1
let q_probe = integ(i(v.xadc.vprobe))
linearize v(xadc.xramp.cr) q_probe
set wr_singlescale
wrdata ramp_raw.txt v(xadc.xramp.cr) q_probe
.endc
.end
"""


# The ramp table is the effective ramp, not vramp: at the release the comparator's ramp input
# gives C_R its charge, and takes it back only where the ramp crosses the level it was balanced
# at, so the vramp of one run bends by 0.3 to 0.5 LSB elsewhere (doc/failures/801).
def effective_ramp(path: str, t_rel: float, c_ramp: float) -> np.ndarray:
    """Veff(t_rel + k RAMP_DT) = v(C_R) + (Q(t) - Q(t_rel)) / c_ramp, k = 0 .. RAMP_CLOCKS
    clocks, from ramp_raw.txt (time, v(C_R), Q: the charge through the comparator's ramp
    input)."""
    rows = np.array(table.read_rows(path, 3))
    if rows.shape[0] < 100:
        raise BenchError(f"{path}: {rows.shape[0]} rows, too few for a ramp")
    t, v_cr, q = rows[:, 0], rows[:, 1], rows[:, 2]
    n = int(round(RAMP_CLOCKS * T_CLK / RAMP_DT)) + 1
    times = t_rel + RAMP_DT * np.arange(n)
    if t[0] > t_rel or t[-1] < times[-1]:
        raise BenchError(f"{path}: the run does not cover {RAMP_CLOCKS} clocks after the release")
    q_rel = np.interp(t_rel, t, q)
    return np.interp(times, t, v_cr) + (np.interp(times, t, q) - q_rel) / c_ramp


# ---- offset, delay and fixed delays -----------------------------------------------------------

T_TRACK = 6e-6               # tracking after a level step: the buffer settles 0.1 V to 10 uV
BELOW = 0.1                  # the ramp source restarts this far under the level at the release
EDGE = 3e-9                  # the controller's bridge edges (channel.controller)
T_AZ = 0.3e-6                # the ramp source holds still after the release while the
                             # comparator's S2 opens (140 to 200 ns), as the balance switch does
T_LEAD = T_AZ + 20e-9        # then falls in 20 ns


def segment_times(slope: float) -> dict:
    """Times within one level's segment of the block deck: smp falls at hold, rrst at
    release (16 clocks later, as at clock 216), the ramp source restarts at ramp and reaches
    the level at cross."""
    hold = T_TRACK
    release = hold + 16 * T_CLK
    ramp = release + T_LEAD
    cross = ramp + BELOW / slope
    return {"hold": hold, "release": release, "ramp": ramp, "cross": cross,
            "length": cross + 0.4e-6}


def blocks_deck(header: str, levels: list[float], slope: float, table_name: str) -> str:
    """Buffer, sampler and comparator in one transient with a segment a level: track, hold,
    release, the comparator's ramp input from a bench ramp of the channel's slope. The release
    fixture (kit buffer into etal_lsu) rides along."""
    seg = segment_times(slope)
    n = len(levels)
    t_stop = n * seg["length"]
    lev_pts, smp_pts, rel_pts, ramp_pts, bal_pts, fine, meas = [], [], [], [], [], [], []
    for k, v in enumerate(levels):
        s0 = k * seg["length"]
        hold, release, ramp, cross = (s0 + seg[x] for x in ("hold", "release", "ramp", "cross"))
        end = s0 + seg["length"]
        if k > 0:
            lev_pts += [(s0, levels[k - 1]), (s0 + 0.5e-6, v)]
        smp_pts += [(s0 + EDGE, "vddd"), (hold, "vddd"), (hold + EDGE, "0"), (end, "0")]
        rel_pts += [(s0 + EDGE, "vddd"), (release, "vddd"), (release + EDGE, "0"), (end, "0")]
        top = end - 0.2e-6
        ramp_pts += [(release, 0.0), (release + T_AZ, 0.0), (ramp, -BELOW),
                     (top, -BELOW + slope * (top - ramp)), (end, 0.0)]
        # the ramp input sits on bout, as behind the balance switch, until the ramp starts
        bal_pts += [(s0 + EDGE, 1.0), (release + T_AZ, 1.0), (ramp, 0.0), (end, 0.0)]
        # 5 ns steps from 40 ns before the nominal crossing to 160 ns after it, 50 ns elsewhere
        fine += [cross - 40e-9 + j * 5e-9 for j in range(41)]
        # times are printed from the release edge, so that six digits keep 10 ps
        after = f"from={release + 0.1e-6:.9g} to={top:.9g}"
        # what the channel converts: bout where the comparator's S2 opens
        meas += [f"meas tran tsz{k} when v(xcmp.azd)=vha fall=1 from={release:.9g}"
                 f" to={release + T_AZ:.9g}",
                 f"meas tran held{k} find v(bout) at=$&tsz{k}",
                 f"meas tran tout{k} when v(cmph)=vha rise=1 {after}",
                 f"meas tran tdec{k} when v(cmp)=vhd rise=1 {after}",
                 f"meas tran trr{k} when v(rrst)=vhd fall=1 from={release - 1e-9:.9g}"
                 f" to={ramp:.9g}",
                 f"let dh{k} = held{k} - {v:g}",
                 f"let dout{k} = tout{k} - {release:.9g}",
                 f"let ddec{k} = tdec{k} - {release:.9g}",
                 f"let drr{k} = trr{k} - {release:.9g}",
                 f"echo \"{v:g} $&dh{k} $&dout{k} $&ddec{k} $&drr{k}\" >> {table_name}"]
    lev_pts.append((t_stop, levels[-1]))

    smp_pwl = " ".join(f"{t:.9g} {{{x}}}" if x != "0" else f"{t:.9g} 0" for t, x in smp_pts)
    rel_pwl = " ".join(f"{t:.9g} {{{x}}}" if x != "0" else f"{t:.9g} 0" for t, x in rel_pts)
    lev_pwl = " ".join(f"{t:.9g} {x:.9g}" for t, x in lev_pts)
    ramp_pwl = " ".join(f"{t:.9g} {x:.9g}" for t, x in ramp_pts)
    bal_pwl = " ".join(f"{t:.9g} {x:g}" for t, x in bal_pts)
    meas_text = "\n".join(meas)
    return f"""etal model: offset, delay and fixed delays at {n} levels
{header}
.include {env("SIGNOFF_NETLIST")}
.include {stdcells()}
Vdd vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}

* bias; ib_ramp ends in a copy of etal_ramp's master diode
Xbias vdda 0 ibb ibc ibr etal_bias
XMLr ibr ibr vdda vdda sg13_hv_pmos w=86u l=4u ng=43 as=14.6p ad=14.6p ps=130u pd=130u

* input pin through 1 kOhm, selector, buffer and sampler; a level a segment
Vlev lvl 0 pwl(0 {levels[0]:g} {lev_pwl})
Rs lvl vin 1k
Xtmux vdda 0 vin bin 0 vdda etal_tmux
Xbuf vdda 0 bin bout bout ibb etal_buf
Xsmp vdda 0 bout vhold smp_h smp_hb etal_smp

* smp and rrst: the controller's bridge edges, kit buffers, etal_lsu
Vsmp psmp 0 pwl(0 {{vddd}} {smp_pwl})
Xbsmp smp psmp vddd 0 sg13g2_buf_1
Xlsmp vdda vddd 0 smp smp_h smp_hb etal_lsu
Vrel prel 0 pwl(0 {{vddd}} {rel_pwl})
Xbrel rrst prel vddd 0 sg13g2_buf_1
Xlrel vdda vddd 0 rrst rrst_h rrst_hb etal_lsu

* comparator, zeroing while rrst is high: ramp input through 1 kOhm on bout until the ramp
* starts, then a bench ramp about the level; held node on inn
Vr rpw 0 pwl(0 0 {ramp_pwl})
Vbal bal 0 pwl(0 1 {bal_pwl})
Bramp ramp 0 V = v(lvl) + v(rpw) + (v(bout) - v(lvl)) * v(bal)
Rr ramp cinp 1k
Xcmp vdda 0 cinp vhold cmph ibc rrst_h rrst_hb etal_cmp
Xlsd vdda vddd 0 cmph cmp etal_lsd
{CMP_LOAD}
{breakpoint_source("bfine", fine)}
.nodeset v(bout)={levels[0]:g} v(vhold)={levels[0]:g} v(bin)={levels[0]:g}
.save v(vdda) v(vddd) v(vhold) v(bout) v(cmph) v(cmp) v(rrst) v(xcmp.azd)
.control
set num_threads=1
tran 1n {t_stop:.9g} 0 50n
let vhd = v(vddd)[0] / 2
let vha = v(vdda)[0] / 2
echo "# level_v converted_minus_level_v t_out_s t_dec_s t_rrst_s (from the release edge)" > {table_name}
{meas_text}
.endc
.end
"""


def trip_deck(header: str, levels: list[float], table_name: str) -> str:
    """The comparator's trip against its held input at each level after its auto-zero (zeroed
    until 1 us, then the ramp input 0.4 mV below the held one, rising 0.2 mV/us; the rows from
    1.4 us, as a sweep of the input difference), and the test-mode divider at the buffer
    input (pin at 0.2 V). levels must step evenly."""
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if any(abs(v - (levels[0] + k * step)) > 1e-9 for k, v in enumerate(levels)):
        raise BenchError("the trip deck's levels must step evenly")
    level_list = " ".join(f"{v:g}" for v in levels)
    return f"""etal model: comparator trip at {len(levels)} levels, test divider
{header}
.include {env("SIGNOFF_NETLIST")}
.include {stdcells()}
.param lev = {levels[0]:g}
Vdd vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}

* bias; ib_buf and ib_ramp end in copies of the diodes they feed
Xbias vdda 0 ibb ibc ibr etal_bias
XMLb ibb ibb vdda vdda sg13_hv_pmos w=80u l=2u ng=2 as=27.2p ad=27.2p ps=161.36u pd=161.36u
XMLr ibr ibr vdda vdda sg13_hv_pmos w=86u l=4u ng=43 as=14.6p ad=14.6p ps=130u pd=130u

* comparator: held input at the level, zeroed until 1 us, then the ramp input about it
Vlev inn 0 {{lev}}
Vaz azh 0 pwl(0 {{vdd}} 1u {{vdd}} 1.005u 0)
Vazb azhb 0 pwl(0 0 1u 0 1.005u {{vdd}})
Vr inp inn pwl(0 0 1.3u 0 1.31u -0.4m 5.31u 0.4m)
Xcmp vdda 0 inp inn cmph ibc azh azhb etal_cmp
Xlsd vdda vddd 0 cmph cmp etal_lsd
{CMP_LOAD}

* test-mode divider: pin at 0.2 V through 1 kOhm, divider selected
Vint srct 0 0.2
Rst srct vint 1k
Xtmt vdda 0 vint bint vdda 0 etal_tmux

.save v(inp) v(inn) v(vdda) v(cmph) v(bint)
.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach lv {level_list}
  alterparam lev = $lv
  reset
  tran 2n 5.4u 0 5n
  linearize v(inp) v(inn) v(vdda) v(cmph) v(bint)
  let n = length(time)
  let lo = 700
  let hi = n - 1
  let dvs = v(inp)[$&lo,$&hi] - v(inn)[$&lo,$&hi]
  let vds = v(vdda)[$&lo,$&hi]
  let cms = v(cmph)[$&lo,$&hi]
  let bis = v(bint)[$&lo,$&hi]
  set lin = $curplot
  setplot new
  let dv = {{$lin}}.dvs
  let vd = {{$lin}}.vds
  let cm = {{$lin}}.cms
  let bi = {{$lin}}.bis
  setscale dv
  wrdata {table_name} vd cm bi
end
.endc
.end
"""


def dc_trips(path: str, levels: list[float]) -> tuple[np.ndarray, float]:
    """From the trip deck's sweep (ramp input offset inner, level outer): the comparator's trip
    against its held input at each level (where cmp_h crosses VDDA/2, rising), and the test
    divider's voltage. Raises BenchError when a level has no trip in the sweep."""
    rows = np.array(table.read_rows(path, 4))
    n = len(levels)
    if rows.shape[0] % n:
        raise BenchError(f"{path}: {rows.shape[0]} rows are not {n} equal sweeps")
    trip = []
    for v, seg in zip(levels, np.split(rows, n)):
        dv, vdda, out, _ = seg.T
        above = np.flatnonzero(out >= vdda / 2)
        if above.size == 0 or above[0] == 0:
            raise BenchError(f"no DC trip of the comparator within 2 mV of {v} V")
        k = above[0]
        frac = (vdda[k] / 2 - out[k - 1]) / (out[k] - out[k - 1])
        trip.append(dv[k - 1] + frac * (dv[k] - dv[k - 1]))
    return np.array(trip), float(np.mean(rows[:, 3]))


def level_tables(tran_rows: np.ndarray, trip: np.ndarray, slope: float) -> dict:
    """Per level: offset = (held - level) + trip, the input-referred shift of the crossing
    (buffer, pedestal, the comparator's trip against its held input); delay = t_out - t_in,
    t_in the time at which the bench ramp reaches level + offset; t_decide = t_dec - t_out
    (etal_lsd and its load); t_release = rrst at etal_lsu's input through VDDD/2 after the
    bridge edge starts. Times are from the release edge."""
    lev, held_err, t_out, t_dec, t_rrst = tran_rows.T
    offset = held_err + trip
    t_in = T_LEAD + (offset + BELOW) / slope
    delay = t_out - t_in
    if np.any(delay <= 0) or np.any(t_dec <= t_out):
        raise BenchError("a comparator delay or an etal_lsd delay is not positive")
    return {"levels": lev, "offset": offset, "delay": delay,
            "t_decide": float(np.mean(t_dec - t_out)),
            "t_release": float(np.mean(t_rrst))}


# ---- noise ------------------------------------------------------------------------------------

def noise_table(folder: str, header: str, trim: int, clocks_top: float,
                levels: list[float]) -> tuple[np.ndarray, float]:
    """The channel noise estimate (benches/noise.sp, etal.noise) at each model level, each with
    its own count window at this trim, linear between the noise deck's levels: (sigma in V a
    level, the ramp node's capacitance in F)."""
    run_ngspice(folder, "noise.sp", noise_bench.noise_deck(header, env("SIGNOFF_NETLIST"), trim))
    temp = float(env("SIGNOFF_TEMP"))
    noise.trusted_rppd_ratio(folder, temp)
    _, c_ramp = noise.read_caps(os.path.join(folder, "caps.txt"))
    c_store = noise_bench.c_store()
    deck_levels = [float(x) for x in noise_bench.LEVELS.split(",")]

    def sum_at(k: int, v: float) -> float:
        window = noise.count_window_s(clocks_top, max(v, 0.01), conv.V_TOP)
        return noise.noise_sum_uv(noise.level_lines(folder, k, c_store, c_ramp, temp, window,
                                                    1.0))

    sigma_uv = noise.noise_by_level(levels, deck_levels, sum_at)
    for v, s_uv in zip(levels, sigma_uv):
        print(f"# noise at {v:.2f} V, its own window: {s_uv:.1f} uV")
    return sigma_uv * 1e-6, c_ramp


# ---- model runs -------------------------------------------------------------------------------

def build_model() -> None:
    """make -C model, once at a time (the corners may run side by side)."""
    os.makedirs(os.path.join(ROOT, "build", "model"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "model", ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        r = subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model")],
                           capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(MODEL_BIN):
        raise BenchError(f"make -C model failed:\n{r.stdout}{r.stderr}")


def run_model(folder: str, name: str, tables_path: str, trim: int, args: list[str],
              times: bool = False) -> tuple[np.ndarray, np.ndarray | None]:
    """One run of the Verilator model; returns its codes and, with times, each conversion's
    time from rrst's fall to cmp's rise (s, -1 for none)."""
    codes_path = os.path.join(folder, f"codes_{name}.txt")
    times_path = os.path.join(folder, f"times_{name}.txt")
    cmd = [MODEL_BIN, f"+tables={tables_path}", f"+codes={codes_path}", f"+trim={trim}",
           f"+seed={SEED}", *args] + ([f"+times={times_path}"] if times else [])
    with open(os.path.join(folder, f"model_{name}.log"), "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=folder)
    if r.returncode != 0:
        raise BenchError(f"the model run {name} exited with {r.returncode}; see model_{name}.log")
    codes = histogram.read_codes(codes_path)
    if not times:
        return codes, None
    rise = np.array(table.read_rows(times_path, 1))[:, 0] * 1e-9
    if rise.size != codes.size:
        raise BenchError(f"the model run {name} wrote {codes.size} codes and {rise.size} times")
    return codes, rise


def one_code(folder: str, tables: model_tables.Tables, tables_path: str,
             v: float) -> tuple[int, float]:
    """The model's code of v without its noise draw, and its fractional code: the time from
    the ramp's release to the comparator's decision (cmp_h), in clocks after count 0, as
    conv's frames print it."""
    codes, rise = run_model(folder, f"{v:.2f}V", tables_path, tables.trim,
                            [f"+vin={v:.6g}", "+conversions=1", "+noiseless"], times=True)
    if codes.size != 1 or rise[0] < 0:
        raise BenchError(f"the model run at {v} V gave no single conversion with a decision")
    return int(codes[0]), (rise[0] - tables.t_release - tables.t_decide) / T_CLK - 20.0


def main() -> int:
    start = time.time()
    folder = env("SIGNOFF_DIR")
    header = header_text()
    build_model()

    trim, seen = conv.trim_required(os.path.join(folder, "trim"), header)
    slope = conv.V_TOP / (seen[trim] * T_CLK)
    print(f"trim_code = {trim}")

    half = (len(LEVELS) + 1) // 2
    parts = [LEVELS[:half], LEVELS[half:]]
    ctrl_lib = build_controller(folder, ROOT)
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        f_noise = pool.submit(noise_table, os.path.join(folder, "noise"), header, trim,
                              seen[trim], LEVELS)
        f_frame = pool.submit(conv.run_frame, folder, header, ctrl_lib, trim, "1.3V",
                              f"{V_AGREE:g}", 0)
        f_blocks = [pool.submit(run_ngspice, os.path.join(folder, f"blocks_{k}"), "blocks.sp",
                                blocks_deck(header, part, slope, "blocks.txt"))
                    for k, part in enumerate(parts)]
        f_ramp = pool.submit(run_ngspice, os.path.join(folder, "ramp"), "ramp.sp",
                             ramp_deck(header, trim))
        f_trip = pool.submit(run_ngspice, os.path.join(folder, "trip"), "trip.sp",
                             trip_deck(header, LEVELS, "trip.txt"))
        ramp_vals = f_ramp.result()
        frame = f_frame.result()
        for f in f_blocks:
            f.result()
        sigma, c_ramp = f_noise.result()
        f_trip.result()

    rows = np.vstack([np.array(table.read_rows(os.path.join(folder, f"blocks_{k}", "blocks.txt"),
                                               5)) for k in range(len(parts))])
    if rows.shape[0] != len(LEVELS) or np.any(np.abs(rows[:, 0] - LEVELS) > 1e-9):
        raise BenchError(f"the block decks wrote levels {list(rows[:, 0])}, not {LEVELS}")
    trip, v_divider = dc_trips(os.path.join(folder, "trip", "trip.txt"), LEVELS)
    lv = level_tables(rows, trip, slope)
    t_rel = need(ramp_vals, "t_rel", "effective ramp")
    ramp = effective_ramp(os.path.join(folder, "ramp", "ramp_raw.txt"), t_rel, c_ramp)
    tables = model_tables.Tables(trim, lv["t_release"], lv["t_decide"], v_divider, RAMP_DT,
                                 ramp, lv["levels"], lv["offset"], lv["delay"], sigma)
    tables_path = os.path.join(folder, "model_tables.txt")
    model_tables.write(tables_path, tables)
    print(f"# tables: t_release {lv['t_release'] * 1e9:.2f} ns, t_decide"
          f" {lv['t_decide'] * 1e9:.2f} ns, divider {v_divider:.4f} V, C_ramp"
          f" {c_ramp * 1e12:.3f} pF")
    for v, o, d in zip(lv["levels"], lv["offset"], lv["delay"]):
        print(f"# level {v:.2f} V: offset {o * 1e3:+.3f} mV, comparator delay {d * 1e9:.2f} ns")
    print(f"noise_uv = {np.interp(V_AGREE, lv['levels'], sigma) * 1e6:.1f}")
    print(f"noise_max_uv = {sigma.max() * 1e6:.1f}")

    # agreement at 1.3 V, the model without its noise draw (the transistor frame has none)
    codes, frac = {}, {}
    for v in conv.LIN_LEVELS:
        codes[v], frac[v] = one_code(folder, tables, tables_path, v)
    code_tr = int(frame["code"])
    if "code_frac" not in frame:
        raise BenchError("the transistor frame at 1.3 V saw no comparator crossing")
    print(f"code_1v3_transistor = {code_tr}")
    print(f"code_1v3_model = {codes[V_AGREE]}")
    print(f"code_frac_1v3_transistor = {frame['code_frac']:.4f}")
    print(f"code_frac_1v3_model = {frac[V_AGREE]:.4f}")
    print(f"agree_lsb = {abs(codes[V_AGREE] - code_tr)}")
    print(f"agree_frac_lsb = {abs(frac[V_AGREE] - frame['code_frac']):.4f}")
    errs = linearity.endpoint_errors(codes)
    print(f"lin_err_1v3_lsb = {abs(errs[1.3]):.4f}")
    print(f"lin_err_1v9_lsb = {abs(errs[1.9]):.4f}")
    print(f"lin_err_frac_lsb = {linearity.lin_err(frac):.4f}")

    # full histogram with the noise draw
    step = linearity.LSB_V / HITS_PER_CODE
    ramp_args = [f"+vstart={V_HIST[0]:g}", f"+vstop={V_HIST[1]:g}", f"+step={step:.9e}"]
    record, _ = run_model(folder, "hist", tables_path, trim, ramp_args)
    hist = histogram.code_histogram(record)
    if hist[0] == 0 or hist[-1] == 0:
        raise BenchError("the input ramp did not reach below code 1 and above code 1022")
    dnl, inl = histogram.dnl_inl(hist)
    dnl_w, dnl_k = histogram.worst_abs(dnl)
    inl_w, inl_k = histogram.worst_abs(inl)
    print(f"# worst DNL {dnl_w:+.3f} LSB at code {dnl_k + 1}, worst INL {inl_w:+.3f} LSB at the "
          f"transition into code {inl_k + 1}")
    print(f"dnl_lsb = {abs(dnl_w):.4f}")
    print(f"inl_lsb = {abs(inl_w):.4f}")
    print(f"hits_per_code = {hist[1:-1].mean():.2f}")

    # the histogram's own counting noise (one sigma a code, at the noisiest level), and the
    # model's transfer without the noise draw: what the tables alone give
    u_dnl, u_inl = histogram.counting_sigma(sigma.max() / linearity.LSB_V, 1.0 / HITS_PER_CODE)
    print(f"dnl_counting_sigma_lsb = {u_dnl:.4f}")
    print(f"inl_counting_sigma_lsb = {u_inl:.4f}")
    quiet, _ = run_model(folder, "hist_noiseless", tables_path, trim, ramp_args + ["+noiseless"])
    dnl_q, inl_q = histogram.dnl_inl(histogram.code_histogram(quiet))
    print(f"dnl_noiseless_lsb = {abs(histogram.worst_abs(dnl_q)[0]):.4f}")
    print(f"inl_noiseless_lsb = {abs(histogram.worst_abs(inl_q)[0]):.4f}")
    np.savetxt(os.path.join(folder, "inl.txt"), np.column_stack((np.arange(1, 1024), inl)),
               fmt="%d %.5f", header="code_into inl_lsb")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu {cpu.ru_utime + cpu.ru_stime:.0f} s in child processes, wall"
          f" {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
