#-------------------------------------------------------------------------------
# model_tables.py   the channel model's table file, written and read
#-------------------------------------------------------------------------------
"""The table file that model/etal_model.sv reads at time zero.

Plain text, one keyword a line, in this order, every number in SI units:

    etal_model_tables 2
    trim       K                 trim code at which the ramp was taken
    t_release  T                 clock edge to rrst crossing VDDD/2 at etal_lsu's input
    t_decide   T                 comparator output to the synchroniser's D (etal_lsd, load)
    v_divider  V                 test-mode divider voltage at the buffer input
    ramp       N DT              then N lines: the effective ramp at k DT after the release
    levels     M                 then M lines: vin  offset  delay  noise

The effective ramp is v(C_R) plus the charge that the comparator's ramp input has taken
since the release, over the ramp node's capacitance. offset is the crossing's shift referred
to the input (buffer, sampler and comparator trip, vhold_eff = vin + offset) and delay the
comparator's delay on the ramp at that level; noise is the input-referred noise of one
conversion at that level, rms (an estimate: its ramp line grows with the level's count
window). Levels rise strictly, and the ramp rises over its last tenth.
"""
from __future__ import annotations

import dataclasses
import math

import numpy as np

MAGIC = "etal_model_tables"
VERSION = 2


class TableError(ValueError):
    """A table file that is missing, short or garbled."""


@dataclasses.dataclass
class Tables:
    trim: int
    t_release: float
    t_decide: float
    v_divider: float
    ramp_dt: float
    ramp: np.ndarray
    levels: np.ndarray
    offset: np.ndarray
    delay: np.ndarray
    noise: np.ndarray

    def check(self) -> None:
        if not 0 <= self.trim <= 15:
            raise TableError(f"trim {self.trim} is not a 4-bit code")
        scalars = (self.t_release, self.t_decide, self.v_divider, self.ramp_dt)
        if not all(math.isfinite(x) for x in scalars):
            raise TableError("a scalar is not finite")
        if self.ramp_dt <= 0:
            raise TableError("ramp step must be positive")
        for name in ("ramp", "levels", "offset", "delay", "noise"):
            arr = getattr(self, name)
            if arr.ndim != 1 or not np.all(np.isfinite(arr)):
                raise TableError(f"{name} is not a finite vector")
        if len(self.ramp) < 16:
            raise TableError(f"ramp has {len(self.ramp)} points, 16 at least")
        tail = self.ramp[-max(2, len(self.ramp) // 10):]
        if np.any(np.diff(tail) <= 0):
            raise TableError("ramp does not rise over its last tenth")
        if len(self.levels) < 2 or not (len(self.levels) == len(self.offset) == len(self.delay)
                                        == len(self.noise)):
            raise TableError("levels, offset, delay and noise need two rows or more, of one length")
        if np.any(self.noise < 0):
            raise TableError("noise is negative")
        if np.any(np.diff(self.levels) <= 0):
            raise TableError("levels do not rise strictly")


def write(path: str, tables: Tables) -> None:
    tables.check()
    lines = [f"{MAGIC} {VERSION}",
             f"trim {tables.trim}",
             f"t_release {tables.t_release:.6e}",
             f"t_decide {tables.t_decide:.6e}",
             f"v_divider {tables.v_divider:.6e}",
             f"ramp {len(tables.ramp)} {tables.ramp_dt:.6e}"]
    lines += [f"{v:.7e}" for v in tables.ramp]
    lines.append(f"levels {len(tables.levels)}")
    lines += [f"{v:.6e} {o:.6e} {d:.6e} {n:.6e}"
              for v, o, d, n in zip(tables.levels, tables.offset, tables.delay, tables.noise)]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def read(path: str) -> Tables:
    try:
        with open(path) as fh:
            words = fh.read().split()
    except OSError as err:
        raise TableError(f"cannot read {path}: {err}") from err
    pos = 0

    def take(n: int = 1) -> list[str]:
        nonlocal pos
        if pos + n > len(words):
            raise TableError(f"{path} ends early")
        out = words[pos:pos + n]
        pos += n
        return out

    def keyword(name: str, n: int) -> list[float]:
        got = take()[0]
        if got != name:
            raise TableError(f"{path}: '{name}' expected, '{got}' found")
        try:
            return [float(x) for x in take(n)]
        except ValueError as err:
            raise TableError(f"{path}: {name}: {err}") from err

    if keyword(MAGIC, 1)[0] != VERSION:
        raise TableError(f"{path}: version is not {VERSION}")
    trim = keyword("trim", 1)[0]
    t_release = keyword("t_release", 1)[0]
    t_decide = keyword("t_decide", 1)[0]
    v_divider = keyword("v_divider", 1)[0]
    n_ramp, ramp_dt = keyword("ramp", 2)
    try:
        ramp = np.array([float(x) for x in take(int(n_ramp))])
        (n_lev,) = keyword("levels", 1)
        rows = np.array([float(x) for x in take(4 * int(n_lev))]).reshape(-1, 4)
    except ValueError as err:
        raise TableError(f"{path}: {err}") from err
    if pos != len(words):
        raise TableError(f"{path}: {len(words) - pos} words after the last table")
    if trim != int(trim):
        raise TableError(f"{path}: trim {trim} is not an integer")
    tables = Tables(int(trim), t_release, t_decide, v_divider, ramp_dt, ramp,
                    rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3])
    tables.check()
    return tables


def trim_ratio(code: int) -> float:
    """I_R / ib of etal_ramp at a trim code: (71 + 2k) / (150 - 3k)."""
    if not 0 <= code <= 15:
        raise TableError(f"trim {code} is not a 4-bit code")
    return (71 + 2 * code) / (150 - 3 * code)


def nominal(trim: int = 7, slope: float = 31.9e3, v_start: float = 0.0, t_span: float = 90e-6,
            dt: float = 10e-9, noise: float = 0.0) -> Tables:
    """Tables of an ideal channel: a straight ramp of `slope` V/s at `trim` from v_start, no
    offset, 20 ns of comparator delay, 2 and 5 ns of fixed delays, the divider at 1.65 V, the
    same noise (rms, V) at every level."""
    ramp = v_start + slope * dt * np.arange(int(round(t_span / dt)) + 1)
    levels = np.linspace(0.0, 2.8, 29)
    return Tables(trim, 2e-9, 5e-9, 1.65, dt, ramp, levels, np.zeros_like(levels),
                  np.full_like(levels, 20e-9), np.full_like(levels, noise))
