#-------------------------------------------------------------------------------
# test_offset.py   offset residual
#-------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from etal import offset

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def test_known_answer():
    # line from 1.0 mV (0.2 V) to 3.2 mV (2.4 V): 2.1 mV at 1.3 V, 2.7 mV at 1.9 V
    res = offset.endpoint_residual([0.2, 1.3, 1.9, 2.4], [1.0, 4.590, 1.455, 3.2])
    assert res[1.3] == pytest.approx(1.0, abs=1e-3)     # +1 LSB: a factor of 2 or a sign fails
    assert res[1.9] == pytest.approx(-0.5, abs=1e-3)
    worst, v = offset.worst_residual(res)
    assert worst == pytest.approx(1.0, abs=1e-3)
    assert v == 1.3


def test_a_straight_offset_leaves_no_residual():
    lev = [0.2, 1.3, 1.9, 2.4]
    res = offset.endpoint_residual(lev, [5.0 - 2.0 * v for v in lev])
    assert res[1.3] == pytest.approx(0.0, abs=1e-9)
    assert res[1.9] == pytest.approx(0.0, abs=1e-9)


def test_both_orders_pick_the_same_worst():
    a = offset.worst_residual({1.3: 0.2, 1.9: -0.7})
    b = offset.worst_residual({1.9: -0.7, 1.3: 0.2})
    assert a == b == (pytest.approx(0.7), 1.9)
    c = offset.worst_residual({1.3: -0.7, 1.9: 0.2})
    assert c == (pytest.approx(0.7), 1.3)


def test_level_order_does_not_matter():
    a = offset.endpoint_residual([0.2, 1.3, 1.9, 2.4], [1.0, 4.590, 1.455, 3.2])
    b = offset.endpoint_residual([2.4, 1.9, 1.3, 0.2], [3.2, 1.455, 4.590, 1.0])
    assert a[1.3] == pytest.approx(b[1.3]) and a[1.9] == pytest.approx(b[1.9])


def test_read_known_table():
    lev, total, buf = offset.read_table(os.path.join(CASES, "offset_known.txt"))
    assert list(lev) == [0.2, 1.3, 1.9, 2.4]
    assert list(total) == [1.0, 4.590, 1.455, 3.2]
    assert list(buf) == [0.5] * 4


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        offset.read_table(str(tmp_path / "offset_table.txt"))


def test_garbled_line_raises():
    with pytest.raises(ValueError):
        offset.read_table(os.path.join(CASES, "offset_garbled.txt"))


def test_nan_raises():
    with pytest.raises(ValueError):
        offset.read_table(os.path.join(CASES, "offset_nan.txt"))


def test_missing_level_raises():
    lev, total, _ = offset.read_table(os.path.join(CASES, "offset_no_1v9.txt"))
    with pytest.raises(ValueError):
        offset.endpoint_residual(lev, total)


def test_repeated_level_raises():
    with pytest.raises(ValueError):
        offset.endpoint_residual([0.2, 1.3, 1.3, 1.9, 2.4], [1.0, 2.0, 2.1, 2.7, 3.2])


def _post(table):
    env = dict(os.environ, SIGNOFF_DIR=os.path.dirname(table))
    return subprocess.run([sys.executable, "-m", "etal.offset", table], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_the_figure():
    run = _post(os.path.join(CASES, "offset_known.txt"))
    assert run.returncode == 0, run.stderr
    assert "offset_resid_lsb = 0.9999" in run.stdout
    assert "resid_1v9_lsb = -0.4999" in run.stdout or "resid_1v9_lsb = -0.5000" in run.stdout


@pytest.mark.parametrize("name", ["offset_garbled.txt", "offset_nan.txt", "offset_no_1v9.txt"])
def test_post_fails_on_bad_input(name):
    assert _post(os.path.join(CASES, name)).returncode != 0


def test_post_fails_on_missing_file(tmp_path):
    assert _post(str(tmp_path / "offset_table.txt")).returncode != 0
