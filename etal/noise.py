#-------------------------------------------------------------------------------
# noise.py   channel noise estimate, each source once
#-------------------------------------------------------------------------------
"""Channel noise estimate of the ETAL channel (specification, "Conditions and rows"; DR-8).

ngspice's .noise treats the sampled channel as continuous, so the channel figure is an
estimate: each source is taken once and the input-referred rms values add as a root sum of
squares,

    vn = sqrt(sum_i vn_i^2)

The comparator is auto-zeroed while balanced, so the channel converts bout at the instant its
second storage switch opens against the ramp, with vhold (C_H) common to the stored and the
compared value: C_H's kT/C and the buffer noise held on it drop out. The sources are
  - kT/C of the ramp capacitor C_R: vn = sqrt(k T / C_R);
  - kT/C of the comparator's first storage pair C_S, referred to the input by the first
    stage's gain A1: vn = sqrt(2 k T / C_S) / A1 (an upper bound: the second storage loop,
    still closed when the first pair opens, stores most of it);
  - buffer and bias at bout while the comparator's storage loops are closed, through the
    comparator's own bandwidth (its gain table, normalised), once;
  - comparator: sampled twice, at the auto-zero and at the crossing a time t_x later, so its
    first stage's output noise is weighted by 2 (1 - cos 2 pi f t_x) (correlated double
    sampling: white noise counted twice, 1/f noise below 1/t_x cancelled), taken to ten
    times that stage's pole and referred by its gain;
  - ramp source, mirror and bias: the current noise S_I(f) of the source, integrated on C_R
    over the level's own count window T,

        vn^2 = integral_{f_lo}^{inf} S_I(f) * sin^2(pi f T) / (pi f C_R)^2 df,

    which for white S_I is S_I * T / (2 C_R^2) (the variance of the integral of white noise).

As the noise bench's post (benches/noise.sp writes the tables in $SIGNOFF_DIR):

    python3 -m etal.noise --clocks N --c-store F [--levels 0.1,1.3,2.5] [--temp C]
                          [--vsearch 2.6]

reads, for each level K, noise_bout_K.txt (f, S_bout, gain vin->bout), noise_cmp_K.txt
(f, S_out, gain inp->o2-o1, the first stage's output with the storage loops closed) and
noise_ramp_K.txt (f, S_I); then caps.txt (c_hold = F, c_ramp = F) and rppd.txt (f, |Z|, S_v
of a lone rppd). A level's count window is clocks * t_clk * level / vsearch, the ramp having
reached vsearch in `clocks` clock periods at the searched trim. The temperature is
$SIGNOFF_TEMP unless --temp gives it. It prints vn_uv (the worst level's RSS), the level, each
line there and the capacitances, and exits non-zero on a missing, short or garbled table, or
on an operating point that is not the channel's (gain vin->bout not 1, first-stage gain under
5, a silent rppd).
"""
from __future__ import annotations

import math
import os
import re
import sys
from typing import Callable, Iterable, Sequence

import numpy as np

K_BOLTZMANN = 1.380649e-23


def kt_over_c_uv(c_farad: float, temp_c: float) -> float:
    """sqrt(kT/C) in uV rms for a capacitance in farads at a temperature in Celsius."""
    if not (c_farad > 0):
        raise ValueError(f"capacitance must be positive: {c_farad!r}")
    t = temp_c + 273.15
    if not (t > 0):
        raise ValueError(f"temperature below absolute zero: {temp_c!r}")
    return math.sqrt(K_BOLTZMANN * t / c_farad) * 1e6


def _density_table(f: Sequence[float], s: Sequence[float], f_lo: float,
                   name: str) -> tuple[np.ndarray, np.ndarray]:
    """f and a one-sided density s as arrays, checked: equal-length 1-D tables of two points or
    more, finite, f positive and rising strictly from at or below f_lo, s >= 0. Raises
    ValueError otherwise (name is what the messages call s)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise ValueError(f"f and {name} must be equal-length 1-D tables of two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError(f"f or {name} holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("f must be positive and rise strictly")
    if np.any(s < 0):
        raise ValueError("a noise density is negative")
    if f[0] > f_lo:
        raise ValueError(f"the table starts at {f[0]} Hz, above the lower limit {f_lo} Hz")
    return f, s


def window_noise_uv(f: Sequence[float], s_i: Sequence[float], c_farad: float, t_window: float,
                    f_lo: float = 1.0) -> float:
    """rms voltage (uV) that a current noise S_I(f) (A^2/Hz, one-sided) leaves on C after
    integrating for t_window seconds, from f_lo up:

        vn^2 = integral S_I(f) sin^2(pi f T) / (pi f C)^2 df

    f must rise strictly, start at or below f_lo and be positive; S_I must be >= 0 and finite.
    The integral is taken on the given points (trapezoids in f); the table must reach well
    past 1/T for the tail to be small.
    """
    f, s = _density_table(f, s_i, f_lo, "S_I")
    if not (c_farad > 0 and t_window > 0):
        raise ValueError("C and T must be positive")
    keep = f >= f_lo
    fk, sk = f[keep], s[keep]
    w = np.sin(np.pi * fk * t_window) ** 2 / (np.pi * fk * c_farad) ** 2
    y = sk * w
    v2 = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(fk)))
    return math.sqrt(v2) * 1e6


def count_window_s(clocks: float, level: float, v_search: float = 2.6,
                   t_clk: float = 78.125e-9) -> float:
    """Count window (s) of a level at a searched trim: the ramp's time from its release to the
    level, when it reached v_search in `clocks` clock periods,

        T = clocks * t_clk * level / v_search.

    clocks, level and v_search must be positive and finite."""
    for name, x in (("clocks", clocks), ("level", level), ("v_search", v_search), ("t_clk", t_clk)):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not (math.isfinite(x) and x > 0):
            raise ValueError(f"{name} must be a positive number: {x!r}")
    return clocks * t_clk * level / v_search


def noise_by_level(levels: Sequence[float], deck_levels: Sequence[float],
                   sum_at: Callable[[int, float], float]) -> np.ndarray:
    """The noise (same unit as sum_at) at each of `levels`. sum_at(k, v) is the RSS of deck
    level k's lines taken with level v's own count window; between the two deck levels that
    bracket v it is linear in v, and beyond the ends it takes the end level's lines (still
    with v's window). deck_levels must rise strictly."""
    deck = np.asarray(deck_levels, dtype=float)
    if deck.ndim != 1 or deck.size < 2 or np.any(np.diff(deck) <= 0):
        raise ValueError("the deck's levels must be two or more, rising strictly")
    out = []
    for v in levels:
        if not math.isfinite(v):
            raise ValueError(f"level {v!r} is not finite")
        k = int(np.clip(np.searchsorted(deck, v) - 1, 0, deck.size - 2))
        frac = float(np.clip((v - deck[k]) / (deck[k + 1] - deck[k]), 0.0, 1.0))
        lo, hi = sum_at(k, v), sum_at(k + 1, v)
        out.append(lo + frac * (hi - lo))
    return np.array(out)


def noise_sum_uv(lines: Iterable[tuple[str, float]],
                 required: Sequence[str] = ("ktc_store", "ktc_ramp", "buffer", "comparator",
                                            "ramp")) -> float:
    """Root sum of squares (uV rms) of the named input-referred lines.

    Each required source must appear exactly once: a source counted twice or not at all is an
    error, as is a name not in `required`, or a value that is negative or not finite.
    """
    seen: dict[str, float] = {}
    for name, value in lines:
        if name in seen:
            raise ValueError(f"noise source {name!r} counted twice")
        if name not in required:
            raise ValueError(f"unknown noise source {name!r}")
        v = float(value)
        if not math.isfinite(v) or v < 0:
            raise ValueError(f"noise source {name!r} has a bad value {value!r}")
        seen[name] = v
    missing = [r for r in required if r not in seen]
    if missing:
        raise ValueError(f"noise sources not counted: {', '.join(missing)}")
    return math.sqrt(sum(v * v for v in seen.values()))


def read_spectrum(path: str, ncols: int) -> np.ndarray:
    """Read a wrdata table (one header line of names, then rows of `ncols` numbers, the first
    a strictly rising positive frequency). Raises ValueError when the file is missing, short,
    garbled or not finite."""
    try:
        with open(path) as fh:
            lines = [ln.split() for ln in fh.read().splitlines() if ln.strip()]
    except OSError as e:
        raise ValueError(f"cannot read {path}: {e}") from None
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 3:
        raise ValueError(f"{path}: too few rows")
    rows = []
    for n, fields in enumerate(lines, 2):
        if len(fields) != ncols:
            raise ValueError(f"{path}:{n}: expected {ncols} columns, got {len(fields)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise ValueError(f"{path}:{n}: unparsed line {' '.join(fields)!r}") from None
    d = np.array(rows)
    if not np.all(np.isfinite(d)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(d[:, 0] <= 0) or np.any(np.diff(d[:, 0]) <= 0):
        raise ValueError(f"{path}: the frequency column must be positive and rise strictly")
    return d


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_caps(path: str) -> tuple[float, float]:
    """(c_hold, c_ramp) in farads from lines `c_hold = X` and `c_ramp = X` (ngspice print)."""
    try:
        text = open(path).read()
    except OSError as e:
        raise ValueError(f"cannot read {path}: {e}") from None
    out = []
    for name in ("c_hold", "c_ramp"):
        m = re.search(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not m:
            raise ValueError(f"{path}: no line {name} = value")
        try:
            v = float(m.group(1))
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number: {m.group(1)!r}") from None
        if not (math.isfinite(v) and v > 0):
            raise ValueError(f"{path}: {name} must be positive: {v!r}")
        out.append(v)
    return out[0], out[1]


def integrate_psd(f: Sequence[float], s: Sequence[float], f_lo: float = 1.0) -> float:
    """integral of a one-sided density s (unit^2/Hz) over f from f_lo to the table's top
    (trapezoids in f). The table must start at or below f_lo; s must be >= 0 and finite."""
    f, s = _density_table(f, s, f_lo, "s")
    keep = f >= f_lo
    fk, sk = f[keep], s[keep]
    return float(np.sum(0.5 * (sk[1:] + sk[:-1]) * np.diff(fk)))


def last_pole_hz(f: Sequence[float], gain: Sequence[float]) -> float:
    """The -3 dB frequency of a low-pass gain table: the first f where |gain| falls below
    |gain(f[0])| / sqrt(2) (log interpolation). Raises ValueError when it never falls."""
    f = np.asarray(f, float)
    g = np.abs(np.asarray(gain, float))
    th = g[0] / math.sqrt(2)
    idx = np.nonzero(g < th)[0]
    if idx.size == 0 or idx[0] == 0:
        raise ValueError("the gain never falls 3 dB within the table")
    k = idx[0]
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = g[k - 1], g[k]
    return float(math.exp(x0 + (th - y0) * (x1 - x0) / (y1 - y0)))


def comparator_noise_uv(f: Sequence[float], s_out: Sequence[float], gain: Sequence[float],
                        f_lo: float = 1.0, tail_max: float = 0.03) -> float:
    """Comparator noise referred to its input (uV rms): the output noise integrated from f_lo
    over the comparator's own bandwidth, divided by its gain at f_lo,
        vn = sqrt(integral S_out df) / |A(f_lo)|,
    the table's last decade holding under `tail_max` of the variance."""
    f = np.asarray(f, float)
    s = np.asarray(s_out, float)
    g = np.abs(np.asarray(gain, float))
    if g.shape != f.shape or s.shape != f.shape:
        raise ValueError("the comparator tables differ in length")
    if not g[0] > 0:
        raise ValueError("the comparator's gain is zero")
    v2 = integrate_psd(f, s, f_lo)
    if v2 > 0 and integrate_psd(f, np.where(f >= f[-1] / 10, s, 0.0), f_lo) > tail_max * v2:
        raise ValueError("the comparator's output noise has not converged by the table's top")
    return math.sqrt(v2) / g[0] * 1e6


def cds_weight(f: Sequence[float], t_x: float) -> np.ndarray:
    """2 (1 - cos 2 pi f t_x): the power weight of a noise sampled twice, t_x apart, and
    differenced."""
    if not (math.isfinite(t_x) and t_x > 0):
        raise ValueError(f"the time between the two samples must be positive: {t_x!r}")
    return 2.0 * (1.0 - np.cos(2.0 * math.pi * np.asarray(f, float) * t_x))


def sampled_comparator_uv(f: Sequence[float], s_out: Sequence[float], gain: Sequence[float],
                          t_x: float, f_lo: float = 1.0) -> float:
    """Comparator noise referred to its input (uV rms) when it is auto-zeroed and then
    compared t_x later: its first stage's output noise weighted by cds_weight, integrated from
    f_lo to ten times that stage's pole (the later stages, which decide, have long cut off
    there; above it the table holds only the output node's own floor), divided by the gain at
    f_lo. The weight oscillates every 1/t_x in f, finer than the deck's grid, so each
    trapezoid takes the weight's mean over its interval."""
    cds_weight([f_lo], t_x)
    f, s = _density_table(f, s_out, f_lo, "S_out")
    g = np.abs(np.asarray(gain, float))
    if g.shape != f.shape:
        raise ValueError("the comparator tables differ in length")
    if not g[0] > 0:
        raise ValueError("the comparator's gain is zero")
    f_top = 10.0 * last_pole_hz(f, g)
    if f[-1] < f_top:
        raise ValueError(f"the table stops at {f[-1]:.3g} Hz, under 10x the pole")
    keep = (f >= f_lo) & (f <= f_top)
    fk, sk = f[keep], s[keep]
    wt = 2.0 * math.pi * t_x
    mean_w = 2.0 - 2.0 * (np.sin(wt * fk[1:]) - np.sin(wt * fk[:-1])) / (wt * np.diff(fk))
    v2 = float(np.sum(0.5 * (sk[1:] + sk[:-1]) * np.diff(fk) * mean_w))
    return math.sqrt(v2) / g[0] * 1e6


def band_limited_uv(f: Sequence[float], s: Sequence[float], gain: Sequence[float],
                    band: Sequence[float], f_lo: float = 1.0, tail_max: float = 0.03) -> float:
    """A noise density s at a node whose gain from the input is `gain`, seen through a
    low-pass `band` (normalised to its value at f_lo), referred to the input (uV rms):
        vn = sqrt(integral s |band / band(f_lo)|^2 df) / |gain(f_lo)|.
    The four tables share one frequency grid."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    g = np.abs(np.asarray(gain, float))
    b = np.abs(np.asarray(band, float))
    if not (f.shape == s.shape == g.shape == b.shape):
        raise ValueError("the tables differ in length")
    if not (g[0] > 0 and b[0] > 0):
        raise ValueError("a gain at f_lo is zero")
    return comparator_noise_uv(f, s * (b / b[0]) ** 2, g, f_lo, tail_max)


def rppd_noise_ratio(z: Sequence[float], s_v: Sequence[float], temp_c: float) -> float:
    """Median over the table of S_v / (4 k T |Z|): 1 for a resistor that makes its thermal
    noise in .noise, 0 for a silent one."""
    z = np.asarray(z, float)
    s = np.asarray(s_v, float)
    if z.shape != s.shape or z.size < 1 or np.any(z <= 0):
        raise ValueError("bad rppd table")
    t = temp_c + 273.15
    return float(np.median(s / (4 * K_BOLTZMANN * t * z)))


def trusted_rppd_ratio(run_dir: str, temp_c: float) -> float:
    """rppd_noise_ratio of the lone rppd in run_dir/rppd.txt (f, |Z|, S_v); a ratio outside
    0.8 to 1.25 means that rppd's noise in .noise can't be trusted (ValueError)."""
    rp = read_spectrum(os.path.join(run_dir, "rppd.txt"), 3)
    ratio = rppd_noise_ratio(rp[:, 1], rp[:, 2], temp_c)
    if not 0.8 <= ratio <= 1.25:
        raise ValueError(f"rppd makes {ratio:.3g} of its 4kTR in .noise: its noise can't be trusted")
    return ratio


def worst_level(per_level: dict[float, Sequence[tuple[str, float]]]) -> tuple[float, float]:
    """(level, vn_uv) of the level whose RSS of lines is largest; each level's lines must
    count every source once (noise_sum_uv)."""
    if not per_level:
        raise ValueError("no level to judge")
    best = None
    for lv, lines in per_level.items():
        v = noise_sum_uv(lines)
        if best is None or v > best[1]:
            best = (lv, v)
    return best


def level_lines(run_dir: str, k: int, c_store: float, c_ramp: float, temp_c: float,
                t_window: float, f_lo: float):
    """The input-referred lines (name, uV rms) of deck level k, with t_window the level's
    count window (the time from the auto-zero to the crossing, within a few clocks)."""
    j = lambda name: os.path.join(run_dir, name)  # noqa: E731
    b = read_spectrum(j(f"noise_bout_{k}.txt"), 3)
    if not 0.98 <= abs(b[0, 2]) <= 1.02:
        raise ValueError(f"level {k}: gain from vin to bout is {abs(b[0, 2]):.4g}, "
                         "not the follower's 1")
    c = read_spectrum(j(f"noise_cmp_{k}.txt"), 3)
    a1 = abs(c[0, 2])
    if a1 < 5:
        raise ValueError(f"level {k}: first-stage gain {a1:.3g} under 5: not balanced")
    if b.shape != c.shape or np.any(b[:, 0] != c[:, 0]):
        raise ValueError(f"level {k}: the bout and comparator tables have different grids")
    r = read_spectrum(j(f"noise_ramp_{k}.txt"), 2)
    lines = [
        ("ktc_store", math.sqrt(2.0) * kt_over_c_uv(c_store, temp_c) / a1),
        ("ktc_ramp", kt_over_c_uv(c_ramp, temp_c)),
        ("buffer", band_limited_uv(b[:, 0], b[:, 1], b[:, 2], c[:, 2], f_lo)),
        ("comparator", sampled_comparator_uv(c[:, 0], c[:, 1], c[:, 2], t_window, f_lo)),
        ("ramp", window_noise_uv(r[:, 0], r[:, 1], c_ramp, t_window, f_lo)),
    ]
    return lines


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m etal.noise")
    ap.add_argument("--levels", default="0.1,1.3,2.5")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--clocks", type=float, required=True)
    ap.add_argument("--vsearch", type=float, default=2.6)
    ap.add_argument("--c-store", type=float, required=True)
    ap.add_argument("--flo", type=float, default=1.0)
    a = ap.parse_args(argv)
    if not (math.isfinite(a.c_store) and a.c_store > 0):
        raise ValueError(f"--c-store must be a positive capacitance: {a.c_store!r}")
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    temp = a.temp
    if temp is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise ValueError("no temperature: SIGNOFF_TEMP is not set and --temp not given")
        temp = float(os.environ["SIGNOFF_TEMP"])
    levels = [float(x) for x in a.levels.split(",")]
    ratio = trusted_rppd_ratio(run_dir, temp)
    c_hold, c_ramp = read_caps(os.path.join(run_dir, "caps.txt"))
    per_level = {}
    for k, lv in enumerate(levels):
        window = count_window_s(a.clocks, lv, a.vsearch)
        per_level[lv] = level_lines(run_dir, k, a.c_store, c_ramp, temp, window, a.flo)
    lv, vn = worst_level(per_level)
    print(f"vn_uv = {vn:.4g}")
    print(f"vn_level_v = {lv:.4g}")
    for name, v in per_level[lv]:
        print(f"vn_{name}_uv = {v:.4g}")
    for k, l2 in enumerate(levels):
        print(f"vn_level{k}_uv = {noise_sum_uv(per_level[l2]):.4g}")
    print(f"c_hold_pf = {c_hold * 1e12:.4g}")
    print(f"c_ramp_pf = {c_ramp * 1e12:.4g}")
    print(f"c_store_pf = {a.c_store * 1e12:.4g}")
    print(f"rppd_noise_ratio = {ratio:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as e:
        print(f"noise: {e}", file=sys.stderr)
        sys.exit(1)
