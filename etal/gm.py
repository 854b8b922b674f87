#-------------------------------------------------------------------------------
# gm.py   buffer input-stage gm from follower ramps
#-------------------------------------------------------------------------------
"""Input-stage gm of the buffer over common mode, from a follower's up and down ramps.

The gm bench (benches/gm.sp) ramps the input of the unity-gain buffer up and then down at a
constant rate and writes time, v(inp), v(out) to gm_ramp.txt. This module turns that into a
vcm/gm table and prints the gm_ratio row's figures.

Run as the bench's post:  python3 -m etal.gm [--cc FARAD] [--ramp FILE]
It reads $SIGNOFF_DIR/gm_ramp.txt, writes $SIGNOFF_DIR/gm_table.txt and prints
gm_ratio, gm_min_us, gm_max_us, vcm_gm_min, vcm_gm_max as "name = value" lines.
"""

import argparse
import os
import sys

import numpy as np

# Drawn Miller capacitor of ip/etal_buf.spice: cap_cmim 60.5 um x 60.5 um at 1.5 fF/um2.
CC_DRAWN = 1.5e-15 * 60.5 * 60.5


def read_ramp(path):
    """Read an ngspice wrdata file with a header line and columns time, v(inp), v(out).

    Returns (t, vin, vout) as float arrays. Raises ValueError on a missing, short or garbled
    file (a non-numeric field, a wrong column count, a non-finite value).
    """
    if not os.path.isfile(path):
        raise ValueError(f"ramp file missing: {path}")
    rows = []
    with open(path) as fh:
        lines = fh.read().splitlines()
    if not lines:
        raise ValueError(f"ramp file empty: {path}")
    for n, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if n == 0 and not _is_number(fields[0]):
            continue  # header: time v(inp) v(out)
        if len(fields) != 3:
            raise ValueError(f"{path}:{n + 1}: expected 3 columns, got {len(fields)}")
        try:
            row = [float(x) for x in fields]
        except ValueError as exc:
            raise ValueError(f"{path}:{n + 1}: unparsed line {line!r}") from exc
        rows.append(row)
    data = np.array(rows, dtype=float)
    if data.shape[0] < 100:
        raise ValueError(f"ramp file has {data.shape[0]} rows, too few for a ramp")
    if not np.all(np.isfinite(data)):
        raise ValueError("ramp file holds a non-finite value")
    return data[:, 0], data[:, 1], data[:, 2]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _segment(t, vin, sign):
    """Indices of the ramp that rises (sign=+1) or falls (sign=-1), and its median slope.

    The ramp is the contiguous run of one slope sign that lasts longest in time; its ends,
    where the slope is under half the median, are dropped.
    """
    dv = sign * np.gradient(vin, t)
    pos = dv > 0
    best = None
    k = 0
    n = len(dv)
    while k < n:
        if pos[k]:
            j = k
            while j + 1 < n and pos[j + 1]:
                j += 1
            span = t[j] - t[k]
            if best is None or span > best[0]:
                best = (span, k, j)
            k = j + 1
        else:
            k += 1
    if best is None or best[2] - best[1] < 10:
        raise ValueError("no ramp of that direction in the data")
    run = np.arange(best[1], best[2] + 1)
    slope = float(np.median(dv[run]))
    idx = run[dv[run] > 0.5 * slope]
    return idx, slope


def gm_from_ramp(t, vin, vout, cc, lo=0.1, hi=2.5, step=0.01):
    """gm1(vcm) of a follower from its error on an up ramp and a down ramp.

    A follower's steady error on a ramp of slope s is e = vin - vout = offset + s / w_u, with
    w_u = gm1 / C_c for a Miller amplifier. With e_up(v) on the rising ramp (slope s_up) and
    e_dn(v) on the falling one (slope -s_dn) at the same input v:
        gm1(v) = C_c * (s_up + s_dn) / (e_up(v) - e_dn(v))
    The offset cancels. Returns (vcm, gm) on the grid lo..hi in steps of `step`.
    Raises ValueError if a ramp does not cover the grid.
    """
    t = np.asarray(t, float)
    vin = np.asarray(vin, float)
    vout = np.asarray(vout, float)
    if not (t.shape == vin.shape == vout.shape) or t.ndim != 1:
        raise ValueError("t, vin, vout must be 1-D arrays of one length")
    if cc <= 0:
        raise ValueError("C_c must be positive")
    dt = np.diff(t)
    if np.any(dt < 0):
        raise ValueError("time runs backwards in the ramp record")
    keep = np.concatenate([[True], dt > 0])   # drop repeated time points
    t, vin, vout = t[keep], vin[keep], vout[keep]
    npts = int(round((hi - lo) / step)) + 1
    vcm = lo + step * np.arange(npts)
    err = vin - vout
    e = {}
    s = {}
    for sign in (+1, -1):
        idx, slope = _segment(t, vin, sign)
        v = vin[idx]
        order = np.argsort(v)
        v = v[order]
        ev = err[idx][order]
        if v[0] > vcm[0] + 1e-9 or v[-1] < vcm[-1] - 1e-9:
            raise ValueError(
                f"ramp {'up' if sign > 0 else 'down'} covers {v[0]:.3f}..{v[-1]:.3f} V, "
                f"not {vcm[0]:.3f}..{vcm[-1]:.3f} V")
        e[sign] = np.interp(vcm, v, ev)
        s[sign] = slope
    gm = cc * (s[+1] + s[-1]) / (e[+1] - e[-1])
    return vcm, gm


def gm_ratio(vcm, gm):
    """Worst gm over best: ratio = max(gm) / min(gm) over the table.

    Returns (ratio, vcm_at_min, gm_min, vcm_at_max, gm_max). Raises ValueError on empty or
    unequal inputs, a non-finite value, or a gm that is zero or negative (no gm ratio exists
    then: a dead pair or a wrong sign is a failure, not a large number).
    """
    vcm = np.asarray(vcm, float)
    gm = np.asarray(gm, float)
    if vcm.ndim != 1 or vcm.shape != gm.shape or vcm.size == 0:
        raise ValueError("vcm and gm must be non-empty 1-D arrays of one length")
    if not (np.all(np.isfinite(vcm)) and np.all(np.isfinite(gm))):
        raise ValueError("non-finite value in the gm table")
    if np.any(gm <= 0):
        k = int(np.argmin(gm))
        raise ValueError(f"gm {gm[k]:.3e} S at vcm {vcm[k]:.3f} V is not positive")
    kmin = int(np.argmin(gm))
    kmax = int(np.argmax(gm))
    return gm[kmax] / gm[kmin], vcm[kmin], gm[kmin], vcm[kmax], gm[kmax]


def write_table(path, vcm, gm):
    """Write the vcm/gm table (V, S), one pair a line, with a header."""
    with open(path, "w") as fh:
        fh.write("# vcm_V gm_S (etal.gm from gm_ramp.txt)\n")
        for v, g in zip(vcm, gm):
            fh.write(f"{v:.3f} {g:.6e}\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cc", type=float, default=CC_DRAWN, help="Miller capacitor, F")
    ap.add_argument("--ramp", default=None, help="ramp file (default $SIGNOFF_DIR/gm_ramp.txt)")
    args = ap.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.ramp or os.path.join(folder, "gm_ramp.txt")
    t, vin, vout = read_ramp(path)
    vcm, gm = gm_from_ramp(t, vin, vout, args.cc)
    write_table(os.path.join(folder, "gm_table.txt"), vcm, gm)
    ratio, vmin, gmin, vmax, gmax = gm_ratio(vcm, gm)
    print(f"gm_ratio = {ratio:.4f}")
    print(f"gm_min_us = {gmin * 1e6:.3f}")
    print(f"gm_max_us = {gmax * 1e6:.3f}")
    print(f"vcm_gm_min = {vmin:.3f}")
    print(f"vcm_gm_max = {vmax:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
