#-------------------------------------------------------------------------------
# hold.py   hold error and crossing-time nonlinearity
#-------------------------------------------------------------------------------
"""Hold-error and crossing-time figures of the ETAL channel (DR-5, the auto-zeroed comparator).

The hold bench converts 25 input levels (0.1 to 2.5 V) with bench controls. The comparator
stores bout - vhold when its S2 opens, the auto-zero's end, so the channel converts bout at
that instant: the level v_i of each row is bout there. At each level the bench reads a
quantity y_i that should be a straight line in v:

- the hold error, vhold at the crossing minus vhold at S2's opening (volts): the charge that
  reaches the hold node after the comparator has stored its input. A constant and a gain term
  do no harm (the endpoint fit and the trim remove them), a bend does. The sampler's pedestal
  is stored with bout - vhold and leaves the conversion; the bench prints it apart, against
  the buffer output just before either side of the sampler's gate starts to open
  (held_reference: etal_lsu's complement leads on a falling input, so the PMOS opens before
  smp_h reaches VDDA/2);
- the crossing time, from the ramp release to vramp - vhold = the stored bout - vhold
  (seconds): ideally C_R*v/I_R plus a constant lead.

The nonlinear part is the residual after a least-squares straight line over all levels:

    [a, b] = argmin sum_i (y_i - a - b*v_i)^2
    r_i    = y_i - a - b*v_i
    nl     = max_i |r_i| / unit

with unit = 1 LSB (2.490 mV) for the hold error and one clock (78.125 ns, a code: the ramp
moves 1 LSB a clock at its nominal slope) for the crossing time.
"""
from __future__ import annotations

import math
from typing import Sequence

import numpy as np

LSB_V = 2.55 / 1024          # 2.490 mV
T_CLK = 78.125e-9            # 12.8 MHz: one count
MIN_LEVELS = 5               # a line through fewer points says little about a bend


def _clean(levels: Sequence[float], values: Sequence[float]) -> tuple[np.ndarray, np.ndarray]:
    try:
        v = np.asarray(levels, dtype=float)
        y = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("levels and values must be numbers") from None
    if v.ndim != 1 or y.ndim != 1:
        raise ValueError("levels and values must be flat lists")
    if v.size != y.size:
        raise ValueError(f"{v.size} levels but {y.size} values")
    if v.size < MIN_LEVELS:
        raise ValueError(f"{v.size} levels: at least {MIN_LEVELS} are needed for a fit")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(y))):
        raise ValueError("a level or a value is not finite (a measure that failed?)")
    if np.any(np.diff(v) <= 0):
        raise ValueError("levels must rise strictly")
    return v, y


def line_fit(levels: Sequence[float], values: Sequence[float]) -> tuple[float, float, np.ndarray]:
    """Least-squares line y = a + b*v over all levels: returns (a, b, residuals y - a - b*v)."""
    v, y = _clean(levels, values)
    b, a = np.polyfit(v, y, 1)
    return float(a), float(b), y - (a + b * v)


def nonlinear_part(levels: Sequence[float], values: Sequence[float], unit: float) -> float:
    """Worst |residual| after the straight-line fit, in `unit` (LSB_V for volts, T_CLK for
    seconds). Raises ValueError on missing, garbled or too few values, or a unit <= 0."""
    if not (isinstance(unit, (int, float)) and math.isfinite(unit) and unit > 0):
        raise ValueError(f"unit must be a positive number: {unit!r}")
    _, _, r = line_fit(levels, values)
    return float(np.max(np.abs(r)) / unit)


def worst_level(levels: Sequence[float], values: Sequence[float]) -> float:
    """The level whose residual is largest in magnitude (where the bend is)."""
    v, _ = _clean(levels, values)
    _, _, r = line_fit(levels, values)
    return float(v[int(np.argmax(np.abs(r)))])


def read_table(path: str) -> tuple[list[float], list[float], list[float]]:
    """Read the bench's level table: one line a level, 'v_in hold_error_V t_cross_s', '#'
    comments. Returns (levels, hold errors, crossing times). A missing file, a line that is
    not three numbers, or a value that is not finite raises ValueError."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise ValueError(f"cannot read {path}: {exc}") from None
    cols: tuple[list[float], list[float], list[float]] = ([], [], [])
    for n, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) != 3:
            raise ValueError(f"{path}:{n}: three numbers expected, got {line!r}")
        try:
            nums = [float(w) for w in words]
        except ValueError:
            raise ValueError(f"{path}:{n}: not a number in {line!r}") from None
        if not all(math.isfinite(x) for x in nums):
            raise ValueError(f"{path}:{n}: a value is not finite in {line!r}")
        for col, x in zip(cols, nums):
            col.append(x)
    if not cols[0]:
        raise ValueError(f"{path}: no levels")
    return cols


def held_reference(t_a: float, v_a: float, t_b: float, v_b: float) -> tuple[float, float]:
    """The (time, value) of the earlier of two events: bout where the first side of the
    sampler's gate starts to open (smp_hb starting to rise, smp_h starting to fall). Raises
    ValueError when a time or value is missing or not finite."""
    nums = []
    for x in (t_a, v_a, t_b, v_b):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ValueError(f"held reference: {x!r} is not a finite number (a measure that failed?)")
        nums.append(float(x))
    t_a, v_a, t_b, v_b = nums
    return (t_a, v_a) if t_a <= t_b else (t_b, v_b)

