#-------------------------------------------------------------------------------
# test_noise.py   noise sum and its lines
#-------------------------------------------------------------------------------
import math
import os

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
    lines = [("ktc_store", 35), ("ktc_ramp", 16), ("buffer", 120), ("comparator", 60),
             ("ramp", 200)]
    assert N.noise_sum_uv(lines) == pytest.approx(243.9, abs=0.1)  # the budget's 244 uV
    # the order does not matter
    assert N.noise_sum_uv(list(reversed(lines))) == pytest.approx(243.9, abs=0.1)


def test_a_source_counted_twice_or_not_at_all_fails():
    base = [("ktc_store", 35), ("ktc_ramp", 16), ("buffer", 120), ("comparator", 60),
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


# ---- the noise bench's post
CASES = os.path.join(os.path.dirname(__file__), "cases")
F = np.logspace(0, 9, 181)  # the deck's grid: 1 Hz to 1 GHz, 20 points a decade


def lowpass(s0, fp, f=F):
    """A white density s0 through one pole at fp: s0 / (1 + (f/fp)^2); its integral from 0
    to infinity is s0 * fp * pi / 2."""
    return s0 / (1 + (f / fp) ** 2)


def test_integral_of_white_and_flicker_densities():
    f = np.logspace(0, 6, 1201)
    assert N.integrate_psd(f, np.full_like(f, 2.0)) == pytest.approx(2.0 * (1e6 - 1), rel=1e-9)
    assert N.integrate_psd(f, 1.0 / f) == pytest.approx(math.log(1e6), rel=1e-4)
    # from 10 Hz the flicker integral loses ln(10)
    assert N.integrate_psd(f, 1.0 / f, f_lo=10) == pytest.approx(math.log(1e5), rel=1e-3)
    with pytest.raises(ValueError):
        N.integrate_psd(f[10:], 1.0 / f[10:])          # starts above 1 Hz
    with pytest.raises(ValueError):
        N.integrate_psd(f, -1.0 / f)                   # negative density


def test_last_pole_of_a_single_pole_gain():
    g = 1 / np.sqrt(1 + (F / 1e6) ** 2)
    assert N.last_pole_hz(F, g) == pytest.approx(1e6, rel=0.01)
    assert N.last_pole_hz(F, 2 * g) == pytest.approx(1e6, rel=0.01)   # the level does not matter
    g2 = 1 / np.sqrt(1 + (F / 2e6) ** 2)
    assert N.last_pole_hz(F, g2) == pytest.approx(2e6, rel=0.01)
    with pytest.raises(ValueError):
        N.last_pole_hz(F, np.ones_like(F))


def test_sampled_comparator_counts_white_noise_twice():
    a0, fp, s_in = 20.0, 2e6, 1e-15                    # 32 nV/sqrt(Hz) at the input
    gain = a0 / np.sqrt(1 + (F / fp) ** 2)
    twice = N.sampled_comparator_uv(F, s_in * gain ** 2, gain, 40e-6)
    # to ten times the pole: S_in fp atan(10), twice
    want = math.sqrt(2 * s_in * fp * math.atan(10)) * 1e6
    assert twice == pytest.approx(want, rel=0.02)
    # a floor above the pole, as the first stage's output node has, is left out
    floor = np.where(F > 2e8, 1e-13, 0.0)
    assert N.sampled_comparator_uv(F, s_in * gain ** 2 + floor, gain, 40e-6) == \
        pytest.approx(want, rel=0.02)
    # referred by the gain: twice the gain, half the line
    assert N.sampled_comparator_uv(F, s_in * gain ** 2, 2 * gain, 40e-6) == \
        pytest.approx(want / 2, rel=0.02)
    with pytest.raises(ValueError):
        N.sampled_comparator_uv(F, s_in * gain ** 2, gain, 0.0)
    with pytest.raises(ValueError):
        N.sampled_comparator_uv(F[:-1], s_in * gain[:-1] ** 2, gain, 40e-6)


def test_sampled_comparator_cancels_flicker_below_one_over_t():
    # 1/f noise that stops at 100 Hz, sampled 40 us apart: 2 (1 - cos) ~ (2 pi f t)^2 there
    gain = 20.0 / np.sqrt(1 + (F / 2e6) ** 2)
    s_out = np.where(F <= 100.0, 1e-12 / F, 0.0)
    once = math.sqrt(N.integrate_psd(F, s_out)) / 20.0 * 1e6
    twice = N.sampled_comparator_uv(F, s_out, gain, 40e-6)
    assert twice < 0.05 * once
    assert N.cds_weight([0.0, 1 / 80e-6], 40e-6) == pytest.approx([0.0, 4.0])


def test_buffer_line_through_the_comparator_band():
    # white noise at bout, follower gain 1, seen through one pole at 2 MHz: S0 pi/2 fc
    s0, fc = 1e-14, 2e6
    band = 20.0 / np.sqrt(1 + (F / fc) ** 2)
    want = math.sqrt(s0 * math.pi / 2 * fc) * 1e6
    got = N.band_limited_uv(F, np.full_like(F, s0), np.ones_like(F), band)
    assert got == pytest.approx(want, rel=0.01)
    # a gain of 0.5 to bout doubles the input-referred line; the band's level does not matter
    assert N.band_limited_uv(F, np.full_like(F, s0), np.full_like(F, 0.5), 3 * band) == \
        pytest.approx(2 * want, rel=0.01)
    # twice the band's pole gives sqrt(2)
    band2 = 20.0 / np.sqrt(1 + (F / (2 * fc)) ** 2)
    assert N.band_limited_uv(F, np.full_like(F, s0), np.ones_like(F), band2) == \
        pytest.approx(math.sqrt(2) * want, rel=0.01)
    with pytest.raises(ValueError):
        N.band_limited_uv(F, np.full_like(F, s0), np.ones_like(F), band[:-1])
    with pytest.raises(ValueError, match="converged"):
        N.band_limited_uv(F, np.full_like(F, s0), np.ones_like(F), np.ones_like(F))


def test_comparator_noise_through_its_gain():
    a0, fp, s_in = 500.0, 2e6, 1e-15                   # 32 nV/sqrt(Hz) at the input
    gain = a0 / np.sqrt(1 + (F / fp) ** 2)
    s_out = s_in * gain ** 2
    want = math.sqrt(s_in * fp * math.pi / 2) * 1e6
    assert N.comparator_noise_uv(F, s_out, gain) == pytest.approx(want, rel=0.01)
    assert N.comparator_noise_uv(F, s_out, 2 * gain) == pytest.approx(want / 2, rel=0.01)
    assert N.comparator_noise_uv(F, s_out, -gain) == pytest.approx(want, rel=0.01)  # sign
    with pytest.raises(ValueError):
        N.comparator_noise_uv(F, s_out, 0 * gain)


def test_rppd_ratio_sees_a_silent_or_doubled_resistor():
    z = np.full(21, 350e3)
    s = 4 * N.K_BOLTZMANN * (27 + 273.15) * z
    assert N.rppd_noise_ratio(z, s, 27) == pytest.approx(1.0, rel=1e-9)
    assert N.rppd_noise_ratio(z, 2 * s, 27) == pytest.approx(2.0, rel=1e-9)
    assert N.rppd_noise_ratio(z, 0 * s, 27) == 0.0
    # at 85 C the same density is 300/358 of 4kTR
    assert N.rppd_noise_ratio(z, s, 85) == pytest.approx(300.15 / 358.15, rel=1e-9)


def lines(buf):
    return [("ktc_store", 35), ("ktc_ramp", 16), ("buffer", buf), ("comparator", 60),
            ("ramp", 200)]


def test_worst_level_in_both_orders():
    a = {0.1: lines(120), 1.3: lines(300), 2.5: lines(150)}
    b = dict(reversed(list(a.items())))
    want = math.sqrt(35 ** 2 + 16 ** 2 + 300 ** 2 + 60 ** 2 + 200 ** 2)
    assert N.worst_level(a) == (1.3, pytest.approx(want))
    assert N.worst_level(b) == (1.3, pytest.approx(want))
    with pytest.raises(ValueError):
        N.worst_level({})
    with pytest.raises(ValueError, match="not counted"):
        N.worst_level({0.1: lines(120)[:-1]})


def test_read_spectrum_and_caps_fail_on_bad_input(tmp_path):
    with pytest.raises(ValueError):
        N.read_spectrum(str(tmp_path / "missing.txt"), 2)
    with pytest.raises(ValueError, match="unparsed"):
        N.read_spectrum(os.path.join(CASES, "noise_garbled.txt"), 3)
    with pytest.raises(ValueError, match="columns"):
        N.read_spectrum(os.path.join(CASES, "noise_garbled.txt"), 2)
    with pytest.raises(ValueError, match="rise"):
        N.read_spectrum(os.path.join(CASES, "noise_falling_f.txt"), 2)
    d = N.read_spectrum(os.path.join(CASES, "noise_ramp_known.txt"), 2)
    assert d.shape == (5, 2) and d[0, 0] == 1.0
    assert N.read_caps(os.path.join(CASES, "noise_caps_known.txt")) == (4.0e-12, 2.0e-11)
    with pytest.raises(ValueError, match="c_ramp"):
        N.read_caps(os.path.join(CASES, "noise_caps_no_ramp.txt"))


CLOCKS = 1040          # the ramp reached 2.6 V in 1040 clocks: level 2.5 V at 78.125 us
T_TOP = 78.125e-6


def write_run(d, temp=85.0, drop=None, bout_gain=1.0):
    """A run folder with known lines at three levels: buffer at bout 100 uV (level 1: 200 uV)
    through a 2 MHz comparator band, first-stage gain 20, comparator 50 uV at its input
    (counted twice to ten times its pole: 69 uV), a white ramp current whose window noise is 150 uV at 2.5 V
    (78.125 us), C_H 4 pF, C_R 20 pF."""
    a0, fc = 20.0, 2e6
    gc = a0 / np.sqrt(1 + (F / fc) ** 2)
    s_ramp = (150e-6) ** 2 * 2 * (20e-12) ** 2 / T_TOP     # S_I T / (2 C^2) = (150 uV)^2
    f_r = np.logspace(0, 9, 200001)
    for k, buf_uv in enumerate((100.0, 200.0, 100.0)):
        s_buf = (buf_uv * 1e-6 * bout_gain) ** 2 / (fc * math.pi / 2)
        np.savetxt(d / f"noise_bout_{k}.txt",
                   np.column_stack([F, np.full_like(F, s_buf), np.full_like(F, bout_gain)]),
                   header="frequency s_bout gain", comments=" ")
        s_in = (50e-6) ** 2 / (fc * math.pi / 2)
        np.savetxt(d / f"noise_cmp_{k}.txt", np.column_stack([F, s_in * gc ** 2, gc]),
                   header="frequency s_out gain", comments=" ")
        np.savetxt(d / f"noise_ramp_{k}.txt", np.column_stack([f_r, np.full_like(f_r, s_ramp)]),
                   header="frequency s_i", comments=" ")
    (d / "caps.txt").write_text("c_hold = 4.0e-12\nc_ramp = 2.0e-11\n")
    z = np.full(21, 350e3)
    np.savetxt(d / "rppd.txt", np.column_stack([np.logspace(4, 6, 21), z,
                                                4 * N.K_BOLTZMANN * (temp + 273.15) * z]),
               header="frequency zr sr", comments=" ")
    if drop:
        os.remove(d / drop)


ARGS = ["--clocks", str(CLOCKS), "--c-store", "0.3e-12"]


def test_main_prints_the_worst_level_and_its_lines(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert N.main(["--temp", "85", *ARGS]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    ktc_s = math.sqrt(2) * N.kt_over_c_uv(0.3e-12, 85) / 20.0
    ktc_r = N.kt_over_c_uv(20e-12, 85)
    ramp_1v3 = 150 * math.sqrt(1.3 / 2.5)            # its own window, 40.625 us
    cmp_uv = 50 * math.sqrt(2 * math.atan(10) / (math.pi / 2))     # to 10x its pole
    want = math.sqrt(ktc_s ** 2 + ktc_r ** 2 + 200 ** 2 + cmp_uv ** 2 + ramp_1v3 ** 2)
    assert float(out["vn_uv"]) == pytest.approx(want, rel=0.01)
    assert float(out["vn_level_v"]) == 1.3
    assert float(out["vn_buffer_uv"]) == pytest.approx(200, rel=0.01)
    assert float(out["vn_comparator_uv"]) == pytest.approx(cmp_uv, rel=0.02)
    assert float(out["vn_ramp_uv"]) == pytest.approx(ramp_1v3, rel=0.02)
    assert float(out["vn_ktc_store_uv"]) == pytest.approx(ktc_s, rel=1e-3)
    assert float(out["vn_level2_uv"]) == pytest.approx(
        math.sqrt(ktc_s ** 2 + ktc_r ** 2 + 100 ** 2 + cmp_uv ** 2 + 150 ** 2), rel=0.01)
    assert float(out["rppd_noise_ratio"]) == pytest.approx(1.0)


def test_main_takes_the_temperature_from_signoff(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, temp=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    assert N.main(ARGS) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["vn_ktc_ramp_uv"]) == pytest.approx(N.kt_over_c_uv(20e-12, 0), rel=1e-3)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(ValueError, match="temperature"):
        N.main(ARGS)


@pytest.mark.parametrize("drop", ["noise_bout_2.txt", "noise_cmp_0.txt", "noise_ramp_1.txt",
                                  "caps.txt", "rppd.txt"])
def test_main_fails_on_a_missing_table(tmp_path, monkeypatch, drop):
    write_run(tmp_path, drop=drop)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        N.main(["--temp", "85", *ARGS])


def test_main_fails_without_the_search_or_the_storage_cap(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        N.main(["--temp", "85", "--c-store", "0.3e-12"])
    with pytest.raises(ValueError):
        N.main(["--temp", "85", "--clocks", "1040", "--c-store=-1e-12"])


def test_main_fails_when_the_follower_or_rppd_is_wrong(tmp_path, monkeypatch):
    write_run(tmp_path, bout_gain=0.5)                 # bout does not follow vin
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="follower"):
        N.main(["--temp", "85", *ARGS])
    write_run(tmp_path)
    z = np.full(21, 350e3)
    np.savetxt(tmp_path / "rppd.txt", np.column_stack([np.logspace(4, 6, 21), z, 0 * z]))
    with pytest.raises(ValueError, match="rppd"):
        N.main(["--temp", "85", *ARGS])


def test_window_integral_on_the_decks_grid():
    # the deck writes 20 points a decade from 1 Hz to 1 GHz: coarse against the window's
    # 12.5 kHz period in f, but the white known answer S_I T / (2 C^2) still holds within 1 %
    s, c, t = 1e-24, 20e-12, 80e-6
    want = math.sqrt(s * t / (2 * c * c)) * 1e6
    assert N.window_noise_uv(F, np.full_like(F, s), c, t) == pytest.approx(want, rel=0.01)


def test_count_window_of_a_searched_trim():
    # 1040 clocks to 2.6 V: the top level 2.5 V is crossed after 78.125 us
    assert N.count_window_s(1040, 2.5) == pytest.approx(78.125e-6, rel=1e-9)
    assert N.count_window_s(1040, 1.25) == pytest.approx(39.0625e-6, rel=1e-9)
    assert N.count_window_s(520, 2.5) == pytest.approx(39.0625e-6, rel=1e-9)


@pytest.mark.parametrize("args", [(0, 2.5), (-1000, 2.5), (1000, float("nan")), (float("inf"), 2.5),
                                  ("1000", 2.5), (None, 2.5)])
def test_count_window_refuses_a_missing_or_garbled_search(args):
    with pytest.raises(ValueError):
        N.count_window_s(*args)


def test_noise_by_level_interpolates_between_deck_levels():
    # deck levels 0.1, 1.3, 2.5 V; each level's sum grows with the window (here with v)
    def sum_at(k, v):
        return [100.0, 200.0, 400.0][k] + 10.0 * v
    got = N.noise_by_level([0.1, 0.7, 1.3, 1.9, 2.5, 2.7], [0.1, 1.3, 2.5], sum_at)
    want = [101.0, 157.0, 213.0, 319.0, 425.0, 427.0]
    assert np.allclose(got, want)


def test_noise_by_level_needs_rising_deck_levels():
    with pytest.raises(ValueError):
        N.noise_by_level([1.0], [1.3, 0.1], lambda k, v: 1.0)
    with pytest.raises(ValueError):
        N.noise_by_level([float("nan")], [0.1, 1.3], lambda k, v: 1.0)
