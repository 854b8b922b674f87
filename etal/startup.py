#-------------------------------------------------------------------------------
# startup.py   reference settling time after power-up
#-------------------------------------------------------------------------------
"""Start-up figure of the self-biased reference (locked row startup, DR-9).

settle_us: the time from the moment VDDA last rises through 90 % of its final value until
every bias current stays within 1 % of its final value:

    t_settle = max_k ( last t with |i_k(t) - i_k,final| > 0.01 |i_k,final| ) - t_90

It is given only when every final current lies within 0.5x to 2x of its typical value, so a
reference stuck at zero current, or one whose start-up never turns off, fails instead of
settling "within 1 % of a final zero" (DR-9). i_k,final is the mean over the last `tail`
seconds of the record.

Usage as a bench post: python3 -m etal.startup FILE TYP_A TYP_B ... [--vdd V]
Relative names are taken in $SIGNOFF_DIR. FILE holds columns t, vdda, i_1, i_2, ... (wrdata layout: t v t i1 t i2 ... is accepted too).
"""
from __future__ import annotations

import math
import sys
from typing import Sequence

import numpy as np


def t_cross_90(t: np.ndarray, v: np.ndarray, v_final: float) -> float:
    """Last time v rises through 0.9 * v_final (linear interpolation)."""
    th = 0.9 * v_final
    above = v >= th
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    if idx.size == 0:
        raise ValueError("the supply never rises through 90 % of its final value")
    k = idx[-1]
    return float(t[k] + (th - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def settle_time(t: np.ndarray, i: np.ndarray, t_start: float, tol: float = 0.01,
                tail: float = 5e-6) -> tuple[float, float]:
    """(settle time after t_start, final value) of one current record."""
    final = float(np.mean(i[t >= t[-1] - tail]))
    if final == 0 or not math.isfinite(final):
        raise ValueError("final current is zero or not finite")
    out = np.abs(i - final) > tol * abs(final)
    if out[-1]:
        raise ValueError("the current is still moving at the end of the record")
    bad = np.nonzero(out)[0]
    t_last = float(t[bad[-1] + 1]) if bad.size else float(t[0])
    return max(0.0, t_last - t_start), final


def settle_us(t: Sequence[float], vdda: Sequence[float], currents: Sequence[Sequence[float]],
              typical: Sequence[float], tol: float = 0.01) -> float:
    """settle_us of the row; raises ValueError when a final current is outside 0.5x..2x of
    its typical value (or the record is unusable)."""
    t = np.asarray(t, float)
    v = np.asarray(vdda, float)
    if t.ndim != 1 or t.size < 3 or v.shape != t.shape or np.any(np.diff(t) < 0):
        raise ValueError("bad time or supply record")
    if len(currents) != len(typical) or not currents:
        raise ValueError("one typical value is needed for each current")
    v_final = float(np.mean(v[t >= t[-1] - 5e-6]))
    t90 = t_cross_90(t, v, v_final)
    worst = 0.0
    for rec, typ in zip(currents, typical):
        i = np.abs(np.asarray(rec, float))
        if i.shape != t.shape or not np.all(np.isfinite(i)):
            raise ValueError("bad current record")
        ts, final = settle_time(t, i, t90, tol)
        if not (0.5 * typ <= final <= 2.0 * typ):
            raise ValueError(f"final current {final:.3g} A outside 0.5x..2x of typical {typ:.3g} A")
        worst = max(worst, ts)
    return worst * 1e6


def _header_rows(path: str) -> int:
    """1 when the first line is a row of names (wrdata with wr_vecnames), else 0."""
    try:
        with open(path) as fh:
            first = fh.readline().split()
    except OSError as e:
        raise ValueError(f"cannot read {path}: {e}") from None
    try:
        [float(x) for x in first]
        return 0
    except ValueError:
        return 1


def read_table(path: str) -> np.ndarray:
    """Read a whitespace table; wrdata's repeated time columns (t a t b ...) are folded."""
    try:
        d = np.loadtxt(path, ndmin=2, skiprows=_header_rows(path))
    except (OSError, ValueError) as e:
        raise ValueError(f"cannot read {path}: {e}") from None
    if d.shape[0] < 3 or d.shape[1] < 2:
        raise ValueError(f"{path}: too few rows or columns")
    if d.shape[1] % 2 == 0 and d.shape[1] >= 4 and np.allclose(d[:, 0], d[:, 2]):
        d = np.column_stack([d[:, 0]] + [d[:, k] for k in range(1, d.shape[1], 2)])
    return d


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print("usage: python3 -m etal.startup FILE TYP_A [TYP_B ...] (one file per scenario,"
              " comma-separated)", file=sys.stderr)
        return 2
    import os
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    files = [f if os.path.isabs(f) else os.path.join(run_dir, f) for f in argv[0].split(",")]
    typical = [float(x) for x in argv[1:]]
    worst = 0.0
    for f in files:
        d = read_table(f)
        if d.shape[1] != 2 + len(typical):
            raise ValueError(f"{f}: {d.shape[1] - 2} currents for {len(typical)} typical values")
        s = settle_us(d[:, 0], d[:, 1], [d[:, k] for k in range(2, d.shape[1])], typical)
        name = f.rsplit("/", 1)[-1].rsplit(".", 1)[0]
        print(f"settle_{name}_us = {s:.4g}")
        worst = max(worst, s)
    print(f"settle_us = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
