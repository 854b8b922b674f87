#-------------------------------------------------------------------------------
# linearity.py   endpoint linearity of conversion codes
#-------------------------------------------------------------------------------
"""Conversion linearity figures of the ETAL channel.

LSB = 2.55 V / 1024 = 2.490 mV; the ideal code of v is (v - 0.05 V) / LSB (architecture,
"Frame"), so 1.3 V is code 502.

The specification's linearity row takes an endpoint fit through the codes at 0.2 and 2.4 V and
judges the codes at 1.3 and 1.9 V against that line (specification, "Conditions and rows"):

    line(v) = c(0.2) + (c(2.4) - c(0.2)) * (v - 0.2) / (2.4 - 0.2)
    err(v)  = c(v) - line(v)              (in LSB, for v = 1.3 and 1.9)
    lin_err = max |err(v)|

The same functions serve integer codes and fractional ones (crossing time over the clock
period), which the conversion bench prints beside each other (DR-4).
"""
from __future__ import annotations

import math
from typing import Mapping, Sequence

LSB_V = 2.55 / 1024
V_ZERO = 0.05


def ideal_code(v: float) -> float:
    """Ideal (unrounded) code of an input v in volts: (v - 0.05 V) / LSB."""
    return (v - V_ZERO) / LSB_V


def _finite(x: float, what: str) -> float:
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {x!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"{what} is not finite: {x!r}")
    return x


def endpoint_errors(codes: Mapping[float, float], lo: float = 0.2, hi: float = 2.4,
                    at: Sequence[float] = (1.3, 1.9)) -> dict[float, float]:
    """Error in LSB of each code in `at` against the line through the codes at lo and hi.

    codes maps an input voltage to its code. Raises ValueError when an end point or a judged
    level is missing, a code is not finite, or the end codes do not rise (c(hi) <= c(lo)),
    since then no gain can be fitted.
    """
    for v in (lo, hi, *at):
        if v not in codes:
            raise ValueError(f"no code for {v} V")
    c_lo = _finite(codes[lo], f"code at {lo} V")
    c_hi = _finite(codes[hi], f"code at {hi} V")
    if c_hi <= c_lo:
        raise ValueError(f"end codes do not rise: {c_lo} at {lo} V, {c_hi} at {hi} V")
    gain = (c_hi - c_lo) / (hi - lo)
    return {v: _finite(codes[v], f"code at {v} V") - (c_lo + gain * (v - lo)) for v in at}


def lin_err(codes: Mapping[float, float], lo: float = 0.2, hi: float = 2.4,
            at: Sequence[float] = (1.3, 1.9)) -> float:
    """Worst |error| in LSB after the endpoint fit (the conv_linearity row's figure)."""
    return max(abs(e) for e in endpoint_errors(codes, lo, hi, at).values())


def code_error(code: float, v: float) -> float:
    """|code - ideal code of v| in LSB (function rows: 1.3 V against code 502)."""
    return abs(_finite(code, "code") - round(ideal_code(v)))


def rises_strictly(codes: Mapping[float, float], lo: float = 0.2, hi: float = 2.4) -> bool:
    """True when the codes of the levels from lo to hi rise strictly with the input (DR-1)."""
    levels = sorted(v for v in codes if lo <= v <= hi)
    if len(levels) < 2:
        raise ValueError("fewer than two levels between the end points")
    vals = [_finite(codes[v], f"code at {v} V") for v in levels]
    return all(b > a for a, b in zip(vals, vals[1:]))
