#-------------------------------------------------------------------------------
# test_model.py   the channel model against known answers
#-------------------------------------------------------------------------------
import os
import subprocess

import numpy as np
import pytest

from etal import histogram, model_tables as mt

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "etal", "tests", "cases")
BUILD = os.path.join(ROOT, "build", "model")
LSB = 2.55 / 1024
T_CLK = 78.125e-9


@pytest.fixture(scope="session")
def sims():
    """The Verilator driver and the Icarus image of model/etal_hist_tb.sv (make -C model)."""
    r = subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model")], capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return {"verilator": [os.path.join(BUILD, "etal_hist")],
            "icarus": ["vvp", "-n", os.path.join(BUILD, "etal_hist.vvp")]}


def run(sim, tmp_path, tables, *args, check=True):
    """Codes and decision times (ns after rrst's fall) of one model run, and its output."""
    if isinstance(tables, mt.Tables):
        path = tmp_path / "tables.txt"
        mt.write(str(path), tables)
        tables = str(path)
    codes, times = tmp_path / "codes.txt", tmp_path / "times.txt"
    r = subprocess.run([*sim, f"+tables={tables}", f"+codes={codes}", f"+times={times}", *args],
                       capture_output=True, text=True, cwd=tmp_path)
    if not check:
        return r
    assert r.returncode == 0, r.stdout + r.stderr
    return histogram.read_codes(str(codes)), np.loadtxt(times, ndmin=1), r


def hist_figures(codes):
    dnl, inl = histogram.dnl_inl(histogram.code_histogram(codes))
    return histogram.worst_abs(dnl), histogram.worst_abs(inl)


RAMP = ["+vstart=0", "+vstop=2.7", f"+step={LSB / 20:.9e}"]


def stepped(height):
    """Nominal tables whose ramp jumps by `height` volts where it reaches 1.3 V."""
    tables = mt.nominal()
    tables.ramp = tables.ramp + np.where(tables.ramp >= 1.3, height, 0.0)
    return tables


#-------------------------------------------------------------------------------
# histograms
#-------------------------------------------------------------------------------
def test_nominal_histogram_is_flat(sims, tmp_path):
    codes, _, _ = run(sims["verilator"], tmp_path, mt.nominal(), *RAMP)
    (dnl, _), (inl, _) = hist_figures(codes)
    assert histogram.code_histogram(codes)[1:-1].mean() == pytest.approx(20, abs=0.5)
    assert abs(dnl) < 0.1
    assert abs(inl) < 0.1


@pytest.mark.parametrize("sign", [1, -1])
def test_planted_step_moves_inl(sims, tmp_path, sign):
    codes, _, _ = run(sims["verilator"], tmp_path, stepped(sign * LSB), *RAMP)
    dnl, inl = histogram.dnl_inl(histogram.code_histogram(codes))
    # a step up widens the codes at 1.3 V by 1 LSB, a step down leaves 1 LSB out; the jump
    # falls within one 10 ns table step, which may share it between two codes
    near = dnl[502 - 1 - 4:502 - 1 + 5]
    assert near.sum() == pytest.approx(sign, abs=0.15)
    assert np.abs(np.delete(dnl, range(502 - 1 - 4, 502 - 1 + 5))).max() < 0.1
    assert abs(histogram.worst_abs(inl)[0]) == pytest.approx(0.5, abs=0.1)


#-------------------------------------------------------------------------------
# equations
#-------------------------------------------------------------------------------
def code_and_time(sims, tmp_path, tables, *args):
    codes, times, _ = run(sims["verilator"], tmp_path, tables, "+conversions=1", *args)
    return int(codes[0]), float(times[0])


def test_decision_time_is_the_sum_of_its_terms(sims, tmp_path):
    _, t = code_and_time(sims, tmp_path, mt.nominal(), "+vin=1.3")
    assert t == pytest.approx((1.3 / 31.9e3 + 2e-9 + 20e-9 + 5e-9) * 1e9, abs=0.01)


def test_offset_and_delay_move_the_code(sims, tmp_path):
    code0, t0 = code_and_time(sims, tmp_path, mt.nominal(), "+vin=1.3")
    tables = mt.nominal()
    tables.offset = tables.offset + 2 * LSB
    code1, t1 = code_and_time(sims, tmp_path, tables, "+vin=1.3")
    assert code1 - code0 == 2
    assert (t1 - t0) * 1e-9 == pytest.approx(2 * LSB / 31.9e3, rel=1e-3)
    tables = mt.nominal()
    tables.delay = tables.delay + 3 * T_CLK
    code2, t2 = code_and_time(sims, tmp_path, tables, "+vin=1.3")
    assert code2 - code0 == 3
    assert (t2 - t0) * 1e-9 == pytest.approx(3 * T_CLK, rel=1e-4)


@pytest.mark.parametrize("trim", [4, 11])
def test_frame_trim_scales_the_ramp(sims, tmp_path, trim):
    _, t7 = code_and_time(sims, tmp_path, mt.nominal(trim=7), "+vin=1.3", "+trim=7")
    _, tk = code_and_time(sims, tmp_path, mt.nominal(trim=7), "+vin=1.3", f"+trim={trim}")
    fixed = (2 + 20 + 5) * 1e-9
    ratio = (tk * 1e-9 - fixed) / (t7 * 1e-9 - fixed)
    assert ratio == pytest.approx(mt.trim_ratio(7) / mt.trim_ratio(trim), rel=1e-5)


def test_test_mode_converts_the_divider(sims, tmp_path):
    code_tst, _ = code_and_time(sims, tmp_path, mt.nominal(), "+vin=0.2", "+tst")
    code_ext, _ = code_and_time(sims, tmp_path, mt.nominal(), "+vin=1.65")
    assert code_tst == code_ext


def test_range_ends(sims, tmp_path):
    code, t = code_and_time(sims, tmp_path, mt.nominal(), "+vin=0")
    assert (code, t) == (0, -1.0)
    code, t = code_and_time(sims, tmp_path, mt.nominal(), "+vin=2.95")
    assert (code, t) == (1023, -1.0)


def test_noise_draw(sims, tmp_path):
    tables = mt.nominal(noise=2 * LSB)
    args = ("+vin=1.3012", "+conversions=400")
    codes_a, _, _ = run(sims["verilator"], tmp_path, tables, *args, "+seed=3")
    codes_b, _, _ = run(sims["verilator"], tmp_path, tables, *args, "+seed=3")
    codes_c, _, _ = run(sims["verilator"], tmp_path, tables, *args, "+seed=4")
    quiet, _, _ = run(sims["verilator"], tmp_path, tables, *args, "+seed=3", "+noiseless")
    assert np.array_equal(codes_a, codes_b)
    assert not np.array_equal(codes_a, codes_c)
    assert np.std(codes_a) == pytest.approx(2.0, rel=0.15)
    assert np.ptp(quiet) == 0


def test_noise_follows_level(sims, tmp_path):
    """The noise draw takes the level's own row: 1 LSB at 0.3 V, 3 LSB at 2.4 V."""
    tables = mt.nominal()
    tables.noise = np.interp(tables.levels, [0.3, 2.4], [1 * LSB, 3 * LSB])
    low, _, _ = run(sims["verilator"], tmp_path, tables, "+vin=0.3012", "+conversions=400")
    high, _, _ = run(sims["verilator"], tmp_path, tables, "+vin=2.4012", "+conversions=400")
    assert np.std(low) == pytest.approx(1.0, rel=0.2)
    assert np.std(high) == pytest.approx(3.0, rel=0.15)
    assert np.std(high) / np.std(low) == pytest.approx(3.0, rel=0.25)


def test_narrow_offset_step_moves_dnl(sims, tmp_path):
    """A 1.2 LSB offset step 10 mV wide at 1.3 V, in table rows 5 mV apart there, moves DNL:
    the codes where the offset rises over one row narrow (about -0.4 LSB), the codes where it
    falls widen (about +1.2 LSB); the same table without the step gives a flat histogram."""
    tables = mt.nominal()
    fine = np.round(np.arange(1.28, 1.3201, 0.005), 4)
    levels = np.union1d(np.round(tables.levels, 4), fine)
    step = np.where((levels > 1.2949) & (levels < 1.3051), 1.2 * LSB, 0.0)
    tables.levels = levels
    tables.offset = step
    tables.delay = np.full_like(levels, 20e-9)
    tables.noise = np.zeros_like(levels)
    args = ["+vstart=1.2", "+vstop=1.4", f"+step={LSB / 20:.9e}"]
    codes, _, _ = run(sims["verilator"], tmp_path, tables, *args)
    dnl, _ = histogram.dnl_inl(histogram.code_histogram(codes)[codes.min():codes.max() + 1])
    tables.offset = np.zeros_like(levels)
    flat_codes, _, _ = run(sims["verilator"], tmp_path, tables, *args)
    flat, _ = histogram.dnl_inl(
        histogram.code_histogram(flat_codes)[flat_codes.min():flat_codes.max() + 1])
    seen = dnl[np.abs(dnl) > 0.01]
    assert np.max(np.abs(flat[np.abs(flat) > 0.01])) < 0.2
    assert np.max(dnl) > 0.8 and np.min(dnl) < -0.3
    assert seen.size < 12


def test_icarus_agrees_with_verilator(sims, tmp_path):
    tables = mt.nominal(noise=0.5 * LSB)
    args = ("+vstart=0.2", "+vstop=2.4", "+step=0.11", "+seed=7", "+trim=9")
    codes_v, times_v, _ = run(sims["verilator"], tmp_path, tables, *args)
    codes_i, times_i, _ = run(sims["icarus"], tmp_path, tables, *args)
    assert np.array_equal(codes_v, codes_i)
    assert np.allclose(times_v, times_i, atol=1e-3)


#-------------------------------------------------------------------------------
# tables that must stop the simulation
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("sim", ["verilator", "icarus"])
@pytest.mark.parametrize("name", ["model_sv_short.txt", "model_sv_garbled.txt",
                                  "model_sv_trailing.txt", "model_sv_falling_levels.txt",
                                  "model_sv_count.txt", "missing.txt"])
def test_bad_tables_stop(sims, tmp_path, sim, name):
    r = run(sims[sim], tmp_path, os.path.join(CASES, name), "+vin=1.3", check=False)
    assert r.returncode != 0
    assert "etal_model: table file" in r.stdout + r.stderr
    assert not (tmp_path / "codes.txt").exists() or (tmp_path / "codes.txt").read_text() == ""


def test_good_small_table_runs(sims, tmp_path):
    tables = mt.nominal(dt=1e-6, t_span=90e-6)
    tables.levels = np.linspace(0.0, 2.8, 5)
    tables.offset = np.zeros(5)
    tables.delay = np.full(5, 20e-9)
    tables.noise = np.zeros(5)
    code, _ = code_and_time(sims, tmp_path, tables, "+vin=1.3")
    assert code == 503
