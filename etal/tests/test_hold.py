#-------------------------------------------------------------------------------
# test_hold.py   hold error and crossing-time figures
#-------------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from etal import hold as H

LEVELS = [round(0.1 * i, 1) for i in range(1, 26)]
CASES = os.path.join(os.path.dirname(__file__), "cases")


def line(a=0.7e-3, b=-1.3e-3):
    return [a + b * v for v in LEVELS]


def test_a_straight_line_has_no_nonlinear_part_whatever_its_offset_and_gain():
    assert H.nonlinear_part(LEVELS, line(), H.LSB_V) == pytest.approx(0.0, abs=1e-9)
    t = [0.3e-6 + 20e-12 * v / 0.64e-6 for v in LEVELS]        # C_R v / I_R plus a lead
    assert H.nonlinear_part(LEVELS, t, H.T_CLK) == pytest.approx(0.0, abs=1e-9)


def test_a_bend_is_reported_at_its_known_size():
    k = 0.5 * H.LSB_V                                          # volts per V^2
    y = [a + k * (v - 1.3) ** 2 for a, v in zip(line(), LEVELS)]
    assert H.nonlinear_part(LEVELS, y, H.LSB_V) == pytest.approx(0.5 * 0.92, rel=1e-9)
    assert H.worst_level(LEVELS, y) in (0.1, 2.5)


def test_a_bump_at_the_centre_keeps_24_25_of_its_size():
    y = line()
    y[12] += 0.1 * H.LSB_V                                     # 1.3 V
    assert H.nonlinear_part(LEVELS, y, H.LSB_V) == pytest.approx(0.096, rel=1e-9)
    assert H.worst_level(LEVELS, y) == 1.3


def test_crossing_time_is_judged_in_clocks():
    t = [0.3e-6 + 20e-12 * v / 0.64e-6 for v in LEVELS]
    t[12] -= 0.25 * H.T_CLK                                    # a quarter clock early
    assert H.nonlinear_part(LEVELS, t, H.T_CLK) == pytest.approx(0.24, rel=1e-9)


@pytest.mark.parametrize("d1,d2,where", [(1.0, -0.5, 0.5), (-0.5, 1.0, 2.1)])
def test_the_worst_is_picked_in_both_orders(d1, d2, where):
    y = line()
    y[LEVELS.index(0.5)] += d1 * H.LSB_V
    y[LEVELS.index(2.1)] += d2 * H.LSB_V
    # r = d_k - sum_j d_j h_kj with h_11 = 0.04 + 0.64/13, h_12 = 0.04 - 0.64/13
    h11, h12 = 0.04 + 0.64 / 13, 0.04 - 0.64 / 13
    want = 1.0 - (1.0 * h11 - 0.5 * h12)
    assert H.nonlinear_part(LEVELS, y, H.LSB_V) == pytest.approx(want, rel=1e-9)
    assert H.worst_level(LEVELS, y) == where


def test_residuals_keep_their_sign():
    y = line()
    y[12] -= 0.1 * H.LSB_V
    _, _, r = H.line_fit(LEVELS, y)
    assert r[12] == pytest.approx(-0.096 * H.LSB_V, rel=1e-9)


def test_a_level_table_reads_back_with_its_known_answer(tmp_path):
    # a straight channel with one bent level (1.7 V: hold +0.2 LSB, crossing one clock late)
    path = tmp_path / "hold_table.txt"
    rows = ["# v_in hold_error_V t_cross_s"]
    for v in LEVELS:
        dv = 1e-3 - 0.4e-3 * v + (0.2 * H.LSB_V if v == 1.7 else 0.0)
        t = 0.6e-6 + 31.25e-6 * v + (H.T_CLK if v == 1.7 else 0.0)
        rows.append(f"{v:.2f} {dv:.9e} {t:.9e}")
    path.write_text("\n".join(rows) + "\n")
    v, dv, t = H.read_table(str(path))
    assert v == LEVELS
    h17 = 0.04 + 0.16 / 13
    assert H.nonlinear_part(v, dv, H.LSB_V) == pytest.approx(0.2 * (1 - h17), rel=1e-6)
    assert H.nonlinear_part(v, t, H.T_CLK) == pytest.approx(1.0 * (1 - h17), rel=1e-6)
    assert H.worst_level(v, t) == 1.7


@pytest.mark.parametrize("name", ["hold_garbled.txt", "hold_short.txt", "hold_nan.txt",
                                  "hold_empty.txt", "hold_missing.txt"])
def test_a_garbled_or_missing_table_fails(name):
    with pytest.raises(ValueError):
        H.read_table(os.path.join(CASES, name))


@pytest.mark.parametrize("levels,values", [
    (LEVELS, line()[:-1]),                                     # a level without a value
    (LEVELS[:4], line()[:4]),                                  # too few levels
    (LEVELS, line()[:12] + [math.nan] + line()[13:]),         # a failed measure
    (LEVELS[::-1], line()),                                    # levels not rising
    (LEVELS, ["0.1"] * 24 + ["oops"]),                        # garbled text
])
def test_missing_or_garbled_input_fails(levels, values):
    with pytest.raises(ValueError):
        H.nonlinear_part(levels, values, H.LSB_V)


@pytest.mark.parametrize("unit", [0, -H.LSB_V, math.inf, "1"])
def test_a_bad_unit_fails(unit):
    with pytest.raises(ValueError):
        H.nonlinear_part(LEVELS, line(), unit)


@pytest.mark.parametrize("a, b, want", [((1.0e-6, 0.30), (1.2e-6, 0.31), (1.0e-6, 0.30)),
                                        ((1.2e-6, 0.31), (1.0e-6, 0.30), (1.0e-6, 0.30))])
def test_the_held_reference_is_the_earlier_edge_in_both_orders(a, b, want):
    assert H.held_reference(*a, *b) == want


@pytest.mark.parametrize("args", [(None, 0.3, 1e-6, 0.3), (1e-6, float("nan"), 1e-6, 0.3),
                                  (1e-6, 0.3, "1e-6", 0.3), (1e-6, 0.3, 1e-6, float("inf"))])
def test_a_missing_or_garbled_edge_fails(args):
    with pytest.raises(ValueError):
        H.held_reference(*args)
