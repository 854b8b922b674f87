#-------------------------------------------------------------------------------
# test_delay.py   comparator delay figures
#-------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from etal import delay

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_known_answer():
    fig = delay.delay_figures([0.1, 0.2, 0.3], [40.0, 52.0, 45.0])
    assert fig["delay_max_ns"] == pytest.approx(52.0, abs=1e-9)
    assert fig["delay_min_ns"] == pytest.approx(40.0, abs=1e-9)
    assert fig["delay_change_ns"] == pytest.approx(12.0, abs=1e-9)   # max - min, not min - max
    assert fig["level_at_max_v"] == pytest.approx(0.2)


def test_both_orders_pick_the_same_worst():
    a = delay.delay_figures([0.1, 2.5], [30.0, 55.0])
    b = delay.delay_figures([2.5, 0.1], [55.0, 30.0])
    for key in ("delay_max_ns", "delay_min_ns", "delay_change_ns", "level_at_max_v"):
        assert a[key] == pytest.approx(b[key])
    assert a["delay_max_ns"] == pytest.approx(55.0)
    assert a["level_at_max_v"] == pytest.approx(2.5)
    c = delay.delay_figures([0.1, 2.5], [55.0, 30.0])
    assert c["level_at_max_v"] == pytest.approx(0.1)
    assert c["delay_change_ns"] == pytest.approx(25.0)


def test_offset_change_in_uv():
    assert delay.offset_change_uv([-0.010, 0.020, 0.005]) == pytest.approx(30.0)
    assert delay.offset_change_uv([0.020, -0.010]) == pytest.approx(30.0)


def test_read_known_table():
    lev, dly, ofs = delay.read_table(os.path.join(CASES, "delay_known.txt"))
    np.testing.assert_allclose(lev, [0.1, 0.2, 0.3])
    np.testing.assert_allclose(dly, [40.0, 52.0, 45.0])
    np.testing.assert_allclose(ofs, [-0.010, 0.020, 0.005])


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        delay.read_table(str(tmp_path / "delay_table.txt"))


def test_garbled_line_raises():
    with pytest.raises(ValueError):
        delay.read_table(os.path.join(CASES, "delay_garbled.txt"))


def test_nan_raises():
    with pytest.raises(ValueError):
        delay.read_table(os.path.join(CASES, "delay_nan.txt"))


def test_text_in_a_number_raises(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("0.1 4O.0 0.0\n")   # letter O in place of zero
    with pytest.raises(ValueError):
        delay.read_table(str(p))


def test_empty_table_raises(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("# level_v delay_ns offset_mv\n")
    with pytest.raises(ValueError):
        delay.read_table(str(p))


def test_bad_arrays_raise():
    with pytest.raises(ValueError):
        delay.delay_figures([], [])
    with pytest.raises(ValueError):
        delay.delay_figures([0.1, 0.2], [40.0])
    with pytest.raises(ValueError):
        delay.delay_figures([0.1], [-5.0])      # output before the crossing: not a delay
    with pytest.raises(ValueError):
        delay.offset_change_uv([float("nan")])


def test_levels_must_be_the_benchs():
    delay.check_levels(delay.LEVELS_V)
    with pytest.raises(ValueError):
        delay.check_levels(delay.LEVELS_V[:-1])              # one level lost
    with pytest.raises(ValueError):
        delay.check_levels(delay.LEVELS_V[:-1] + (0.1,))     # one level twice


def test_main_fails_on_short_table(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    (tmp_path / "delay_table.txt").write_text(open(os.path.join(CASES, "delay_known.txt")).read())
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    res = subprocess.run([sys.executable, "-m", "etal.delay"], cwd=root, env=env,
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert "delay_max_ns" not in res.stdout


def test_main_prints_figures(tmp_path):
    lines = ["# level_v delay_ns offset_mv"]
    for k, lv in enumerate(delay.LEVELS_V):
        lines.append(f"{lv} {40.0 + k * 0.5} {0.001 * k}")
    (tmp_path / "delay_table.txt").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    res = subprocess.run([sys.executable, "-m", "etal.delay"], cwd=root, env=env,
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    assert "delay_max_ns = 52.000" in res.stdout
    assert "delay_min_ns = 40.000" in res.stdout
    assert "delay_change_ns = 12.000" in res.stdout
    assert "offset_change_uv = 24.00" in res.stdout
