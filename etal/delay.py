#-------------------------------------------------------------------------------
# delay.py   comparator delay over common mode
#-------------------------------------------------------------------------------
"""Comparator delay over common mode (DR-6): worst delay and its change, from cmp_delay's table.

benches/cmp_delay.sp writes delay_table.txt in its run folder, one line a level:
``level_v delay_ns offset_mv``. ``python3 -m etal.delay [TABLE]`` (default
$SIGNOFF_DIR/delay_table.txt) prints delay_max_ns, delay_min_ns, delay_change_ns and
offset_change_uv as ``name = value`` lines, and exits non-zero on a missing or garbled table.
"""
import sys

import numpy as np

from etal import table

# The bench's levels: 0.1 to 2.5 V in 0.1 V steps (25 levels).
LEVELS_V = tuple(round(0.1 * k, 1) for k in range(1, 26))


def read_table(path):
    """Read ``level_v delay_ns offset_mv`` rows (``#`` lines are comments).

    Returns (level_v, delay_ns, offset_mv) as float arrays. Raises ValueError on a line that is
    not three finite numbers, and FileNotFoundError when the file is missing.
    """
    rows = table.read_rows(path, 3)
    if not rows:
        raise ValueError(f"{path}: no rows")
    arr = np.array(rows, dtype=float)
    return arr[:, 0], arr[:, 1], arr[:, 2]


def delay_figures(level_v, delay_ns):
    """Worst delay and its change over common mode.

    delay_max = max_i d_i, delay_min = min_i d_i, delay_change = delay_max - delay_min (>= 0),
    level_at_max = the level of the largest delay. Raises ValueError on empty, unequal-length or
    non-finite input, or on a delay that is not positive (the output crossed before the inputs
    did, which is not a delay).
    """
    lev = np.asarray(level_v, dtype=float)
    dly = np.asarray(delay_ns, dtype=float)
    if lev.ndim != 1 or dly.ndim != 1 or lev.size == 0 or lev.size != dly.size:
        raise ValueError("level and delay must be 1-D arrays of equal, non-zero length")
    if not (np.all(np.isfinite(lev)) and np.all(np.isfinite(dly))):
        raise ValueError("non-finite level or delay")
    if np.any(dly <= 0):
        raise ValueError("a delay is zero or negative")
    imax = int(np.argmax(dly))
    dmax = float(dly[imax])
    dmin = float(np.min(dly))
    return {
        "delay_max_ns": dmax,
        "delay_min_ns": dmin,
        "delay_change_ns": dmax - dmin,
        "level_at_max_v": float(lev[imax]),
    }


def offset_change_uv(offset_mv):
    """Change of the offset over common mode: (max_i o_i - min_i o_i) in uV, from o_i in mV."""
    ofs = np.asarray(offset_mv, dtype=float)
    if ofs.ndim != 1 or ofs.size == 0 or not np.all(np.isfinite(ofs)):
        raise ValueError("offset must be a non-empty 1-D array of finite values")
    return float((np.max(ofs) - np.min(ofs)) * 1e3)


def check_levels(level_v, expected=LEVELS_V, tol=1e-6):
    """Raise ValueError unless the table holds exactly the expected levels, each once."""
    got = sorted(float(v) for v in level_v)
    if len(got) != len(expected) or any(abs(a - b) > tol for a, b in zip(got, sorted(expected))):
        raise ValueError(f"levels {got} are not the bench's {list(expected)}")


def main(argv):
    path = table.run_file(argv[1] if len(argv) > 1 else "delay_table.txt", "etal.delay")
    lev, dly, ofs = read_table(path)
    check_levels(lev)
    fig = delay_figures(lev, dly)
    print(f"delay_max_ns = {fig['delay_max_ns']:.3f}")
    print(f"delay_min_ns = {fig['delay_min_ns']:.3f}")
    print(f"delay_change_ns = {fig['delay_change_ns']:.3f}")
    print(f"offset_change_uv = {offset_change_uv(ofs):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
