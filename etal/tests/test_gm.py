#-------------------------------------------------------------------------------
# test_gm.py   gm table and gm ratio
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from etal import gm as G


def _ramps(gm_of_v, cc=5e-12, s=1e4, offset_of_v=None, v0=0.08, v1=2.52, dt=2e-7):
    """A made-up follower record: e = offset(v) +/- s * C_c / gm(v) on the up / down ramps."""
    tr = (v1 - v0) / s
    t_up = np.arange(0.0, tr, dt)
    t_dn = np.arange(0.0, tr, dt)
    v_up = v0 + s * t_up
    v_dn = v1 - s * t_dn
    off = offset_of_v or (lambda v: 0.0 * v)
    e_up = off(v_up) + s * cc / gm_of_v(v_up)
    e_dn = off(v_dn) - s * cc / gm_of_v(v_dn)
    hold = np.arange(dt, 10e-6, dt)
    t = np.concatenate([t_up, tr + hold, tr + 10e-6 + t_dn])
    vin = np.concatenate([v_up, np.full(hold.size, v1), v_dn])
    err = np.concatenate([e_up, np.full(hold.size, e_up[-1]), e_dn])
    return t, vin, vin - err


def test_known_answer_flat_gm():
    # gm = 20 uS everywhere, C_c = 5 pF, s = 10 V/ms: e_up - e_dn = 2 s C_c / gm = 5 mV.
    t, vin, vout = _ramps(lambda v: 20e-6 + 0 * v)
    vcm, gm = G.gm_from_ramp(t, vin, vout, 5e-12)
    assert vcm.size == 241
    assert vcm[0] == pytest.approx(0.1) and vcm[-1] == pytest.approx(2.5)
    assert np.allclose(gm, 20e-6, rtol=1e-3)   # a factor of 2 in the formula fails here
    ratio = G.gm_ratio(vcm, gm)[0]
    assert ratio == pytest.approx(1.0, abs=1e-3)


def test_offset_cancels():
    # An offset that changes by 3 mV between input regions must not move gm.
    t, vin, vout = _ramps(lambda v: 20e-6 + 0 * v, offset_of_v=lambda v: 3e-3 * (v > 1.3))
    vcm, gm = G.gm_from_ramp(t, vin, vout, 5e-12)
    far = np.abs(vcm - 1.3) > 0.02
    assert np.allclose(gm[far], 20e-6, rtol=1e-3)


def test_swapped_ramps_give_negative_gm_and_raise():
    # Output leading the input (a sign error) gives e_up < e_dn: gm < 0 must raise.
    t, vin, vout = _ramps(lambda v: 20e-6 + 0 * v)
    vout_bad = 2 * vin - vout          # error of the opposite sign
    vcm, gm = G.gm_from_ramp(t, vin, vout_bad, 5e-12)
    assert np.all(gm < 0)
    with pytest.raises(ValueError):
        G.gm_ratio(vcm, gm)


def test_dip_at_one_point_is_caught():
    # A 30 mV wide dip to 60 % at 1.5 V (narrower than a 100 mV sweep step) must set the ratio.
    def gmv(v):
        return 20e-6 * (1 - 0.4 * (np.abs(v - 1.5) < 0.015))
    t, vin, vout = _ramps(gmv)
    vcm, gm = G.gm_from_ramp(t, vin, vout, 5e-12)
    ratio, vmin, gmin, vmax, gmax = G.gm_ratio(vcm, gm)
    assert ratio == pytest.approx(1 / 0.6, rel=0.02)
    assert vmin == pytest.approx(1.5, abs=0.011)


def test_ratio_max_over_min_both_orders():
    vcm = np.array([0.1, 0.2, 0.3])
    up = np.array([10e-6, 14e-6, 12e-6])
    r1 = G.gm_ratio(vcm, up)
    r2 = G.gm_ratio(vcm[::-1], up[::-1])
    assert r1[0] == pytest.approx(1.4) and r2[0] == pytest.approx(1.4)
    assert r1[1] == pytest.approx(0.1) and r1[3] == pytest.approx(0.2)
    assert r2[1] == pytest.approx(0.1) and r2[3] == pytest.approx(0.2)
    # the other way round: largest first
    r3 = G.gm_ratio(np.array([0.1, 0.2]), np.array([15e-6, 10e-6]))
    assert r3[0] == pytest.approx(1.5) and r3[1] == pytest.approx(0.2)


@pytest.mark.parametrize("bad", [0.0, -1e-6])
def test_zero_or_negative_gm_raises(bad):
    with pytest.raises(ValueError):
        G.gm_ratio(np.array([0.1, 0.2, 0.3]), np.array([10e-6, bad, 12e-6]))


def test_bad_tables_raise():
    with pytest.raises(ValueError):
        G.gm_ratio(np.array([]), np.array([]))
    with pytest.raises(ValueError):
        G.gm_ratio(np.array([0.1, 0.2]), np.array([1e-5]))
    with pytest.raises(ValueError):
        G.gm_ratio(np.array([0.1, 0.2]), np.array([1e-5, np.nan]))


def test_ramp_not_covering_range_raises():
    t, vin, vout = _ramps(lambda v: 20e-6 + 0 * v, v1=2.0)
    with pytest.raises(ValueError):
        G.gm_from_ramp(t, vin, vout, 5e-12)


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        G.read_ramp(str(tmp_path / "nothing.txt"))


def test_read_garbled_file_raises(tmp_path):
    p = tmp_path / "gm_ramp.txt"
    rows = [" time v(inp) v(out)"] + [f"{i * 1e-7:e} {0.1 + i * 1e-3:e} {0.1:e}" for i in range(200)]
    rows[50] = "1.0e-6 garbage 0.1"
    p.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        G.read_ramp(str(p))
    rows[50] = "1.0e-6 0.1"   # a column missing
    p.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        G.read_ramp(str(p))
    p.write_text("")
    with pytest.raises(ValueError):
        G.read_ramp(str(p))


def test_read_and_main_round_trip(tmp_path, monkeypatch, capsys):
    t, vin, vout = _ramps(lambda v: 20e-6 * (1 + 0.2 * (v > 1.3)))
    p = tmp_path / "gm_ramp.txt"
    with open(p, "w") as fh:
        fh.write(" time v(inp) v(out)\n")
        for a, b, c in zip(t, vin, vout):
            fh.write(f"{a:.10e} {b:.10e} {c:.10e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert G.main(["--cc", "5e-12"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["gm_ratio"]) == pytest.approx(1.2, rel=1e-3)
    assert float(figures["gm_min_us"]) == pytest.approx(20.0, rel=1e-3)
    assert float(figures["gm_max_us"]) == pytest.approx(24.0, rel=1e-3)
    assert (tmp_path / "gm_table.txt").is_file()
