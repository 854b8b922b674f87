#-------------------------------------------------------------------------------
# histogram.py   code-density DNL and INL of a converter
#-------------------------------------------------------------------------------
"""Code-density (histogram) test of a converter driven by a slow linear input ramp.

The first and last codes collect the input beyond the range and are left out. With h_k hits
in code k and H the mean of h_1 .. h_{N-2}:

    DNL_k = h_k / H - 1                      k = 1 .. N-2
    INL_k = sum_{j=1}^{k-1} DNL_j            the transition into code k, k = 1 .. N-1

INL is taken at the transitions against the line through the first and last of them (the
endpoint line). Since the widths add up to N-2 LSB, that line is the ideal one and INL_1 and
INL_{N-1} are zero.

With a ramp of step s (LSB) under Gaussian noise sigma (LSB), the count below one transition
varies by var = sum_i Phi(x_i / sigma) (1 - Phi(x_i / sigma)) over the inputs' distances x_i
from it, sigma / (s sqrt(pi)) when sigma >> s. DNL_k rests on two transitions and INL_k on one:

    u_DNL = s sqrt(2 var)        u_INL = s sqrt(var)        (LSB, one sigma)

    python3 -m etal.histogram CODES_FILE [N]     prints dnl_lsb, inl_lsb and hits_per_code
"""
from __future__ import annotations

import math
import sys

import numpy as np

N_CODES = 1024
MIN_HITS = 4.0          # mean hits a code below which the record is too short


class HistogramError(ValueError):
    """A code record that is empty, short or garbled."""


def code_histogram(codes, n_codes: int = N_CODES) -> np.ndarray:
    """Hits in each code 0 .. n_codes-1 of a record of integer codes, in any order."""
    arr = np.asarray(codes)
    if arr.size == 0:
        raise HistogramError("the code record is empty")
    if arr.ndim != 1:
        raise HistogramError("the code record is not a list of codes")
    if not np.issubdtype(arr.dtype, np.integer):
        if not np.issubdtype(arr.dtype, np.floating) or not np.all(np.isfinite(arr)) \
                or np.any(arr != np.round(arr)):
            raise HistogramError("the code record holds a value that is not an integer")
        arr = arr.astype(np.int64)
    if arr.min() < 0 or arr.max() >= n_codes:
        raise HistogramError(f"a code lies outside 0 .. {n_codes - 1}")
    return np.bincount(arr, minlength=n_codes)


def dnl_inl(hist) -> tuple[np.ndarray, np.ndarray]:
    """DNL of codes 1 .. N-2 and endpoint INL at the transitions into codes 1 .. N-1, in LSB."""
    h = np.asarray(hist, dtype=float)
    if h.ndim != 1 or h.size < 4:
        raise HistogramError("a histogram needs four codes or more")
    inner = h[1:-1]
    mean = inner.mean()
    if mean < MIN_HITS:
        raise HistogramError(f"{mean:.2f} hits a code: the record is too short "
                             f"({MIN_HITS:g} at least)")
    dnl = inner / mean - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return dnl, inl


def transition_count_var(sigma_lsb: float, step_lsb: float, phases: int = 64) -> float:
    """Variance (hits^2) of the number of ramp inputs, `step_lsb` apart, that fall below one
    transition under Gaussian noise of `sigma_lsb`, averaged over where the transition lies
    between two inputs."""
    if not (math.isfinite(sigma_lsb) and math.isfinite(step_lsb)) or sigma_lsb < 0 \
            or step_lsb <= 0:
        raise HistogramError("noise must be finite and not negative, the step positive")
    if sigma_lsb == 0.0:
        return 0.0
    reach = int(math.ceil(8.0 * sigma_lsb / step_lsb)) + 1
    offsets = (np.arange(-reach, reach + 1)[None, :] + (np.arange(phases)[:, None] + 0.5)
               / phases) * step_lsb / sigma_lsb
    p = 0.5 * (1.0 + np.vectorize(math.erf)(offsets / math.sqrt(2.0)))
    return float(np.mean(np.sum(p * (1.0 - p), axis=1)))


def counting_sigma(sigma_lsb: float, step_lsb: float) -> tuple[float, float]:
    """(u_DNL, u_INL) in LSB, one sigma: the counting noise of a ramp histogram of step
    `step_lsb` under input noise `sigma_lsb`."""
    var = transition_count_var(sigma_lsb, step_lsb)
    return step_lsb * math.sqrt(2.0 * var), step_lsb * math.sqrt(var)


def worst_abs(values) -> tuple[float, int]:
    """The largest magnitude in values, with its sign, and its index."""
    arr = np.asarray(values, dtype=float)
    if arr.size == 0 or not np.all(np.isfinite(arr)):
        raise HistogramError("no finite values to take a worst from")
    k = int(np.argmax(np.abs(arr)))
    return float(arr[k]), k


def read_codes(path: str) -> np.ndarray:
    """Integer codes, whitespace-separated, from a text file."""
    try:
        with open(path) as fh:
            words = fh.read().split()
    except OSError as err:
        raise HistogramError(f"cannot read {path}: {err}") from err
    try:
        return np.array([int(w) for w in words], dtype=np.int64)
    except ValueError as err:
        raise HistogramError(f"{path}: {err}") from err


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3):
        print("usage: python3 -m etal.histogram CODES_FILE [N]", file=sys.stderr)
        return 2
    n_codes = int(argv[2]) if len(argv) == 3 else N_CODES
    try:
        hist = code_histogram(read_codes(argv[1]), n_codes)
        dnl, inl = dnl_inl(hist)
        dnl_w, dnl_k = worst_abs(dnl)
        inl_w, inl_k = worst_abs(inl)
    except HistogramError as err:
        print(f"histogram: {err}", file=sys.stderr)
        return 1
    print(f"# worst DNL {dnl_w:+.3f} LSB at code {dnl_k + 1}, worst INL {inl_w:+.3f} LSB "
          f"at the transition into code {inl_k + 1}")
    print(f"dnl_lsb = {abs(dnl_w):.4f}")
    print(f"inl_lsb = {abs(inl_w):.4f}")
    print(f"hits_per_code = {hist[1:-1].mean():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
