#-------------------------------------------------------------------------------
# test_startup.py   settling time
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from etal import startup as S


def record(tau=2e-6, final=5e-6, t_on=10e-6, n=20001, t_end=100e-6):
    t = np.linspace(0, t_end, n)
    v = np.clip((t - 5e-6) / 5e-6, 0, 1) * 3.3       # supply rises 5..10 us; 90 % at 9.5 us
    i = np.where(t > t_on, final * (1 - np.exp(-(t - t_on) / tau)), 0.0)
    return t, v, i


def test_exponential_settles_at_its_known_time():
    t, v, i = record(tau=2e-6)
    # 1 % of final after t_on + tau*ln(100) = 10 + 9.21 us; 90 % of VDDA at 9.5 us
    assert S.settle_us(t, v, [i], [5e-6]) == pytest.approx(10 + 9.21 - 9.5, abs=0.05)
    t, v, i2 = record(tau=4e-6)  # twice the time constant: about twice the settling
    assert S.settle_us(t, v, [i2], [5e-6]) == pytest.approx(10 + 18.42 - 9.5, abs=0.05)


def test_worst_of_several_currents_in_both_orders():
    t, v, fast = record(tau=1e-6)
    _, _, slow = record(tau=3e-6, final=1e-6)
    a = S.settle_us(t, v, [fast, slow], [5e-6, 1e-6])
    b = S.settle_us(t, v, [slow, fast], [1e-6, 5e-6])
    assert a == pytest.approx(b) == pytest.approx(10 + 13.82 - 9.5, abs=0.05)


def test_dead_reference_fails_instead_of_settling():
    t, v, i = record(final=0.0)
    with pytest.raises(ValueError):
        S.settle_us(t, v, [i], [5e-6])


def test_final_current_outside_half_to_twice_typical_fails():
    t, v, i = record(final=11e-6)   # 2.2 x typical: a start-up left on
    with pytest.raises(ValueError, match="outside"):
        S.settle_us(t, v, [i], [5e-6])
    t, v, i = record(final=2.4e-6)  # 0.48 x typical
    with pytest.raises(ValueError, match="outside"):
        S.settle_us(t, v, [i], [5e-6])


def test_dip_counts_from_the_last_rise():
    t = np.linspace(0, 100e-6, 20001)
    v = np.full_like(t, 3.3)
    v[(t > 40e-6) & (t < 45e-6)] = 0.5                 # a dip: back at 45 us
    i = np.where((t > 40e-6) & (t < 46e-6), 0.0, 5e-6)  # current back at 46 us
    assert S.settle_us(t, v, [i], [5e-6]) == pytest.approx(1.0, abs=0.02)


def test_still_moving_or_garbled_records_fail(tmp_path):
    t, v, i = record(tau=200e-6)
    with pytest.raises(ValueError):
        S.settle_us(t, v, [i], [5e-6])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0 0\n1 x 2\n")
    with pytest.raises(ValueError):
        S.read_table(str(bad))
    with pytest.raises(ValueError):
        S.read_table(str(tmp_path / "missing.txt"))
