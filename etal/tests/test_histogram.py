#-------------------------------------------------------------------------------
# test_histogram.py   code-density DNL and INL
#-------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from etal import histogram

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LSB = 2.490e-3
V0 = 0.05


def quantise(volts, step_at=None, step_lsb=0.0):
    """An ideal 10-bit transfer, with a step of step_lsb in its input above step_at."""
    v = np.asarray(volts, dtype=float)
    if step_at is not None:
        v = v + step_lsb * LSB * (v > step_at)
    return np.clip(np.floor((v - V0) / LSB), 0, 1023).astype(int)


def ramp(per_code=20):
    n = 1026 * per_code
    return V0 - LSB + (np.arange(n) + 0.5) * LSB / per_code


def test_ideal_transfer_gives_zero():
    dnl, inl = histogram.dnl_inl(histogram.code_histogram(quantise(ramp())))
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9
    assert len(dnl) == 1022 and len(inl) == 1023


def test_missing_code_gives_minus_one():
    codes = quantise(ramp())
    codes = codes[codes != 300]
    dnl, _ = histogram.dnl_inl(histogram.code_histogram(codes))
    assert dnl[300 - 1] == pytest.approx(-1.0, abs=0.01)
    assert np.delete(dnl, 299).max() < 0.01


def test_step_at_1v3_gives_half_lsb_inl():
    codes = quantise(ramp(), step_at=1.3, step_lsb=1.0)
    dnl, inl = histogram.dnl_inl(histogram.code_histogram(codes))
    worst, k = histogram.worst_abs(inl)
    assert abs(worst) == pytest.approx(0.5, abs=0.02)
    assert abs((k + 1) - (1.3 - V0) / LSB) < 3           # at the step, near code 502
    assert inl[0] == 0.0 and abs(inl[-1]) < 1e-9           # endpoint line


def test_step_sign_shows():
    up = histogram.dnl_inl(histogram.code_histogram(quantise(ramp(), 1.3, 1.0)))[1]
    down = histogram.dnl_inl(histogram.code_histogram(quantise(ramp(), 1.3, -1.0)))[1]
    assert histogram.worst_abs(up)[0] < 0 < histogram.worst_abs(down)[0]


def test_record_in_both_orders():
    codes = quantise(ramp(), step_at=1.3, step_lsb=0.6)
    fwd = histogram.dnl_inl(histogram.code_histogram(codes))
    rev = histogram.dnl_inl(histogram.code_histogram(codes[::-1]))
    assert np.array_equal(fwd[0], rev[0]) and np.array_equal(fwd[1], rev[1])


def test_worst_in_both_orders():
    assert histogram.worst_abs([0.1, -0.4, 0.3]) == (-0.4, 1)
    assert histogram.worst_abs([0.3, -0.4, 0.1]) == (-0.4, 1)
    assert histogram.worst_abs([0.5, -0.2]) == (0.5, 0)
    assert histogram.worst_abs([-0.2, 0.5]) == (0.5, 1)


def test_empty_record_fails():
    with pytest.raises(histogram.HistogramError):
        histogram.code_histogram([])


def test_short_record_fails():
    with pytest.raises(histogram.HistogramError):
        histogram.dnl_inl(histogram.code_histogram(quantise(ramp(per_code=2))))


@pytest.mark.parametrize("bad", [[1, 2, 1024], [3, -1], [1.5, 2.0], [np.nan]])
def test_garbled_codes_fail(bad):
    with pytest.raises(histogram.HistogramError):
        histogram.code_histogram(bad)


def test_command_on_files(tmp_path):
    good = tmp_path / "codes.txt"
    good.write_text("\n".join(str(c) for c in quantise(ramp(), 1.3, 1.0)) + "\n")
    out = subprocess.run([sys.executable, "-m", "etal.histogram", str(good)], cwd=ROOT,
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    vals = dict(line.split(" = ") for line in out.stdout.splitlines() if " = " in line)
    assert float(vals["inl_lsb"]) == pytest.approx(0.5, abs=0.02)
    assert float(vals["dnl_lsb"]) == pytest.approx(1.0, abs=0.02)
    for name in ("histogram_garbled.txt", "histogram_empty.txt", "no_such_file.txt"):
        bad = subprocess.run([sys.executable, "-m", "etal.histogram", os.path.join(CASES, name)],
                             cwd=ROOT, capture_output=True, text=True)
        assert bad.returncode != 0 and "dnl_lsb" not in bad.stdout


def test_counting_sigma_known_answer():
    # sigma >> step: u_DNL = sqrt(2 sigma step / sqrt(pi)), u_INL = sqrt(sigma step / sqrt(pi))
    u_dnl, u_inl = histogram.counting_sigma(0.107, 0.01)
    assert u_dnl == pytest.approx(np.sqrt(2 * 0.107 * 0.01 / np.sqrt(np.pi)), rel=0.02)
    assert u_inl == pytest.approx(np.sqrt(0.107 * 0.01 / np.sqrt(np.pi)), rel=0.02)
    assert histogram.counting_sigma(0.0, 0.01) == (0.0, 0.0)


def test_counting_sigma_against_a_noisy_ramp():
    """An ideal quantiser under a ramp of 1/50 LSB steps and 0.2 LSB of noise: the spread of
    its DNL over codes is the counting sigma."""
    rng = np.random.default_rng(5)
    step, sigma = 0.02, 0.2
    v = np.arange(0.0, 1024.0, step)
    codes = np.clip(np.floor(v + sigma * rng.standard_normal(v.size)), 0, 1023).astype(int)
    dnl, inl = histogram.dnl_inl(histogram.code_histogram(codes))
    u_dnl, u_inl = histogram.counting_sigma(sigma, step)
    assert np.std(dnl[5:-5]) == pytest.approx(u_dnl, rel=0.1)
    assert np.std(inl[5:-5]) < 3 * u_inl


@pytest.mark.parametrize("sigma, step", [(-0.1, 0.01), (0.1, 0.0), (float("nan"), 0.01)])
def test_counting_sigma_bad_input(sigma, step):
    with pytest.raises(histogram.HistogramError):
        histogram.counting_sigma(sigma, step)
