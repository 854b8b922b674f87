#-------------------------------------------------------------------------------
# test_model_tables.py   the model's table file
#-------------------------------------------------------------------------------
import os

import numpy as np
import pytest

from etal import model_tables as mt

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_round_trip(tmp_path):
    tables = mt.nominal(trim=9, noise=3.5e-4)
    path = tmp_path / "tables.txt"
    mt.write(str(path), tables)
    back = mt.read(str(path))
    assert back.trim == 9
    assert np.allclose(back.noise, 3.5e-4)
    assert back.noise.shape == back.levels.shape
    assert back.ramp_dt == pytest.approx(10e-9)
    assert np.allclose(back.ramp, tables.ramp, rtol=1e-6, atol=1e-9)
    assert np.allclose(back.delay, 20e-9)


def test_nominal_slope():
    tables = mt.nominal(slope=31.9e3, dt=10e-9)
    assert (tables.ramp[100] - tables.ramp[0]) / (100 * 10e-9) == pytest.approx(31.9e3)


def test_trim_ratio_ends():
    assert mt.trim_ratio(0) == pytest.approx(71 / 150)
    assert mt.trim_ratio(15) == pytest.approx(101 / 105)
    assert mt.trim_ratio(8) > mt.trim_ratio(7)
    with pytest.raises(mt.TableError):
        mt.trim_ratio(16)


def test_missing_file_fails(tmp_path):
    with pytest.raises(mt.TableError):
        mt.read(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("name", ["model_tables_short.txt", "model_tables_garbled.txt",
                                  "model_tables_falling_levels.txt"])
def test_bad_files_fail(name):
    with pytest.raises(mt.TableError):
        mt.read(os.path.join(CASES, name))


def test_falling_ramp_refused():
    tables = mt.nominal()
    tables.ramp = tables.ramp[::-1].copy()
    with pytest.raises(mt.TableError):
        tables.check()


def test_noise_by_level_round_trip(tmp_path):
    tables = mt.nominal()
    tables.noise = np.linspace(1e-4, 4e-4, len(tables.levels))
    path = tmp_path / "tables.txt"
    mt.write(str(path), tables)
    back = mt.read(str(path))
    assert back.noise[0] == pytest.approx(1e-4)
    assert back.noise[-1] == pytest.approx(4e-4)


def test_noise_bad_rows_refused():
    tables = mt.nominal()
    tables.noise = tables.noise[:-1].copy()
    with pytest.raises(mt.TableError):
        tables.check()
    tables = mt.nominal()
    tables.noise[3] = -1e-6
    with pytest.raises(mt.TableError):
        tables.check()
