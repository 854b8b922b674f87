"""Known answers for etal.noise (kT/C, the count-window integral, the sum)."""
import math

import numpy as np
import pytest

from etal import noise as N


def test_ktc_of_hold_and_ramp_caps_at_85c():
    # architecture, noise budget: 35 uV for 4 pF and 16 uV for 20 pF at 85 C
    assert N.kt_over_c_uv(4e-12, 85) == pytest.approx(35.2, abs=0.2)
    assert N.kt_over_c_uv(20e-12, 85) == pytest.approx(15.7, abs=0.2)
    # a quarter of the capacitance doubles the noise
    assert N.kt_over_c_uv(1e-12, 85) == pytest.approx(2 * N.kt_over_c_uv(4e-12, 85))


def test_white_current_noise_on_c_over_t():
    # S_I * T / (2 C^2): DR-8's known answer
    s, c, t = 1e-26, 20e-12, 80e-6
    f = np.logspace(0, 9, 200001)
    got = N.window_noise_uv(f, np.full_like(f, s), c, t)
    want = math.sqrt(s * t / (2 * c * c)) * 1e6
    assert got == pytest.approx(want, rel=0.02)
    # four times the density doubles the rms; twice the window gives sqrt(2)
    assert N.window_noise_uv(f, np.full_like(f, 4 * s), c, t) == pytest.approx(2 * got, rel=1e-6)
    assert N.window_noise_uv(f, np.full_like(f, s), c, 2 * t) == pytest.approx(
        math.sqrt(2) * got, rel=0.02)


def test_lower_limit_matters_for_flicker_noise():
    f = np.logspace(-2, 8, 100001)
    s = 1e-24 / f  # 1/f current noise
    from1 = N.window_noise_uv(f, s, 20e-12, 80e-6, f_lo=1.0)
    from100 = N.window_noise_uv(f, s, 20e-12, 80e-6, f_lo=100.0)
    assert from1 > from100 > 0


@pytest.mark.parametrize("f,s", [
    ([10, 100, 1000], [1, 1, 1]),          # starts above 1 Hz
    ([1, 100, 50], [1, 1, 1]),             # does not rise
    ([1, 10, 100], [1, -1, 1]),            # negative density
    ([1, 10, 100], [1, math.nan, 1]),      # garbled
    ([1, 10], [1, 1, 1]),                  # unequal lengths
])
def test_bad_tables_raise(f, s):
    with pytest.raises(ValueError):
        N.window_noise_uv(f, s, 20e-12, 80e-6)


def test_sum_of_the_budget_lines():
    lines = [("ktc_hold", 35), ("ktc_ramp", 16), ("buffer", 120), ("comparator", 60),
             ("ramp", 200)]
    assert N.noise_sum_uv(lines) == pytest.approx(243.9, abs=0.1)  # the budget's 244 uV
    # the order does not matter
    assert N.noise_sum_uv(list(reversed(lines))) == pytest.approx(243.9, abs=0.1)


def test_a_source_counted_twice_or_not_at_all_fails():
    base = [("ktc_hold", 35), ("ktc_ramp", 16), ("buffer", 120), ("comparator", 60),
            ("ramp", 200)]
    with pytest.raises(ValueError, match="twice"):
        N.noise_sum_uv(base + [("ramp", 200)])
    with pytest.raises(ValueError, match="not counted"):
        N.noise_sum_uv(base[:-1])
    with pytest.raises(ValueError):
        N.noise_sum_uv(base[:-1] + [("ramp", "x")])
    with pytest.raises(ValueError):
        N.noise_sum_uv(base[:-1] + [("ramp", -1.0)])
    with pytest.raises(ValueError, match="unknown"):
        N.noise_sum_uv(base + [("fan", 1.0)])
