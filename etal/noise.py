"""Channel noise estimate of the ETAL channel (specification, "Conditions and rows"; DR-8).

ngspice's .noise treats the sampled channel as continuous, so the channel figure is an
estimate: each source is taken once and the input-referred rms values add as a root sum of
squares,

    vn = sqrt(sum_i vn_i^2)

with the sources
  - kT/C of the hold capacitor C_H and of the ramp capacitor C_R:  vn = sqrt(k T / C);
  - buffer and bias, sampled on C_H: the .noise total at the hold node while tracking
    (its switch's own kT/C is the line above, not counted again);
  - comparator: .noise referred to its input at the trip point;
  - ramp source, mirror and bias: the current noise S_I(f) of the source, integrated on C_R
    over the count window T,

        vn^2 = integral_{f_lo}^{inf} S_I(f) * sin^2(pi f T) / (pi f C_R)^2 df,

    which for white S_I is S_I * T / (2 C_R^2) (the variance of the integral of white noise).
"""
from __future__ import annotations

import math
from typing import Iterable, Sequence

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


def window_noise_uv(f: Sequence[float], s_i: Sequence[float], c_farad: float, t_window: float,
                    f_lo: float = 1.0) -> float:
    """rms voltage (uV) that a current noise S_I(f) (A^2/Hz, one-sided) leaves on C after
    integrating for t_window seconds, from f_lo up:

        vn^2 = integral S_I(f) sin^2(pi f T) / (pi f C)^2 df

    f must rise strictly, start at or below f_lo and be positive; S_I must be >= 0 and finite.
    The integral is taken on the given points (trapezoids in f); the table must reach well
    past 1/T for the tail to be small.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(s_i, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise ValueError("f and S_I must be equal-length 1-D tables of two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("f or S_I holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("f must be positive and rise strictly")
    if np.any(s < 0):
        raise ValueError("a noise density is negative")
    if f[0] > f_lo:
        raise ValueError(f"the table starts at {f[0]} Hz, above the lower limit {f_lo} Hz")
    if not (c_farad > 0 and t_window > 0):
        raise ValueError("C and T must be positive")
    keep = f >= f_lo
    fk, sk = f[keep], s[keep]
    w = np.sin(np.pi * fk * t_window) ** 2 / (np.pi * fk * c_farad) ** 2
    y = sk * w
    v2 = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(fk)))
    return math.sqrt(v2) * 1e6


def noise_sum_uv(lines: Iterable[tuple[str, float]],
                 required: Sequence[str] = ("ktc_hold", "ktc_ramp", "buffer", "comparator",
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
