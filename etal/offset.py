#-------------------------------------------------------------------------------
# offset.py   offset residual after the endpoint fit
#-------------------------------------------------------------------------------
"""Offset residual after the endpoint fit, from the offset bench's table.

benches/offset.sp writes offset_table.txt in its run folder, one line a level:
``level_v total_mv buffer_mv`` (the trip of the auto-zeroed comparator against the pin level,
which holds the buffer's offset and the comparator's residue, and the buffer's part alone).
``python3 -m etal.offset [TABLE]`` (default $SIGNOFF_DIR/offset_table.txt) prints the residual
at 1.3 and 1.9 V and its worst magnitude, offset_resid_lsb, and exits non-zero on a missing or
garbled table.
"""
import sys

import numpy as np

from etal import table

LSB_MV = 2.55e3 / 1024
LEVELS_V = (0.2, 1.3, 1.9, 2.4)


def read_table(path):
    """Read ``level_v total_mv buffer_mv`` rows (``#`` lines are comments).

    Returns (level_v, total_mv, buffer_mv) as float arrays. Raises FileNotFoundError when the
    file is missing and ValueError on a line that is not three finite numbers or an empty table.
    """
    rows = table.read_rows(path, 3)
    if not rows:
        raise ValueError(f"{path}: no rows")
    arr = np.array(rows, dtype=float)
    return arr[:, 0], arr[:, 1], arr[:, 2]


def endpoint_residual(level_v, offset_mv, lo=0.2, hi=2.4, at=(1.3, 1.9)):
    """Residual in LSB of the offset at each level of `at` after the line through lo and hi.

        line(v)  = o(lo) + (o(hi) - o(lo)) * (v - lo) / (hi - lo)
        resid(v) = (o(v) - line(v)) / LSB,   LSB = 2.55 V / 1024 = 2.490 mV

    A positive offset raises the code, so resid(v) is the code's error after the conversion's
    endpoint fit. Returns {v: resid(v)}. Raises ValueError when a level is missing or repeated,
    or the inputs are unequal in length or not finite.
    """
    lev = np.asarray(level_v, dtype=float)
    ofs = np.asarray(offset_mv, dtype=float)
    if lev.ndim != 1 or lev.shape != ofs.shape or lev.size == 0:
        raise ValueError("level and offset must be 1-D arrays of equal, non-zero length")
    if not (np.all(np.isfinite(lev)) and np.all(np.isfinite(ofs))):
        raise ValueError("non-finite level or offset")

    def at_level(v):
        hit = np.flatnonzero(np.abs(lev - v) < 1e-6)
        if hit.size != 1:
            raise ValueError(f"level {v} V appears {hit.size} times, not once")
        return float(ofs[hit[0]])

    o_lo = at_level(lo)
    o_hi = at_level(hi)
    slope = (o_hi - o_lo) / (hi - lo)
    return {v: (at_level(v) - (o_lo + slope * (v - lo))) / LSB_MV for v in at}


def worst_residual(resid):
    """Largest |resid(v)| over the levels, and the level where it falls."""
    if not resid:
        raise ValueError("no residuals")
    v = max(resid, key=lambda k: abs(resid[k]))
    return abs(resid[v]), v


def main(argv):
    path = table.run_file(argv[1] if len(argv) > 1 else "offset_table.txt", "etal.offset")
    lev, total, buf = read_table(path)
    if sorted(round(float(v), 6) for v in lev) != sorted(LEVELS_V):
        raise SystemExit(f"etal.offset: levels {list(lev)} are not the bench's {list(LEVELS_V)}")
    resid = endpoint_residual(lev, total)
    resid_buf = endpoint_residual(lev, buf)
    worst, v_worst = worst_residual(resid)
    for v in LEVELS_V:
        k = int(np.flatnonzero(np.abs(lev - v) < 1e-6)[0])
        tag = f"{int(round(v * 10)):02d}"
        print(f"offset_{tag}_mv = {total[k]:.4f}")
    print(f"resid_1v3_lsb = {resid[1.3]:.4f}")
    print(f"resid_1v9_lsb = {resid[1.9]:.4f}")
    print(f"resid_buf_1v3_lsb = {resid_buf[1.3]:.4f}")
    print(f"resid_buf_1v9_lsb = {resid_buf[1.9]:.4f}")
    print(f"offset_resid_lsb = {worst:.4f}")
    print(f"vcm_resid_max = {v_worst:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
