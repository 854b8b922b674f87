#-------------------------------------------------------------------------------
# test_layout_rules.py   LU.b and wide-line spacing on known layouts
#-------------------------------------------------------------------------------
import os

import klayout.db as db
import pytest

from etal import layout_rules as R

CASES = os.path.join(os.path.dirname(__file__), "cases")


def _write(tmp_path, shapes, name="case.gds"):
    """Write a one-cell GDS; shapes is a list of ((layer, datatype), (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def _figures(path):
    figures, violations = R.check(path)
    return dict(figures), violations


def _nplus(x1, y1, x2, y2):
    return [(R.ACTIV, (x1, y1, x2, y2))]


def _tie(x1, y1, x2, y2):
    return [(R.ACTIV, (x1, y1, x2, y2)), (R.PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


# LU.b

def test_lu_b_tie_at_15um_passes(tmp_path):
    path = _write(tmp_path, _nplus(0, 0, 2, 2) + _tie(17, 0, 18, 2))
    fig, bad = _figures(path)
    assert fig["lu_b_nplus_areas"] == 1 and fig["lu_b_ties"] == 1
    assert fig["lu_b_max_distance_um"] == pytest.approx(17.0, abs=0.3)   # far edge of the N+
    assert not [v for v in bad if v.startswith("LU.b")]


def test_lu_b_tie_at_30um_fails(tmp_path):
    path = _write(tmp_path, _nplus(0, 0, 2, 2) + _tie(32, 0, 33, 2))
    fig, bad = _figures(path)
    assert fig["lu_b_max_distance_um"] == pytest.approx(32.0, abs=0.3)
    assert fig["lu_b_area_beyond_um2"] > 0
    assert [v for v in bad if v.startswith("LU.b")]


def test_lu_b_is_a_true_distance_on_the_diagonal(tmp_path):
    # Tie corner 15 um right and 15 um up of the N+ corner: 21.2 um apart, so it fails
    # (a square growth would call it 15 um); at 12 um and 12 um it is 17.0 um and passes.
    far = _write(tmp_path, _nplus(0, 0, 1, 1) + _tie(16, 16, 17, 17), "far.gds")
    fig, bad = _figures(far)
    assert fig["lu_b_max_distance_um"] == pytest.approx(16 * 2 ** 0.5, abs=0.1)
    assert [v for v in bad if v.startswith("LU.b")]
    near = _write(tmp_path, _nplus(0, 0, 1, 1) + _tie(13, 13, 14, 14), "near.gds")
    fig, bad = _figures(near)
    assert fig["lu_b_max_distance_um"] == pytest.approx(13 * 2 ** 0.5, abs=0.1)
    assert not bad


def test_lu_b_every_part_of_a_long_strip(tmp_path):
    # A 50 um strip with a tie beside one end: its near end touches the grown tie, its far
    # end is 48 um away, and that part must fail.
    path = _write(tmp_path, _nplus(0, 0, 50, 1) + _tie(-2, 0, -1, 1))
    fig, bad = _figures(path)
    assert fig["lu_b_max_distance_um"] == pytest.approx(51.0, abs=0.5)
    assert [v for v in bad if v.startswith("LU.b")]


def test_lu_b_nplus_in_a_well_is_exempt(tmp_path):
    shapes = _nplus(0, 0, 2, 2) + [(R.NWELL, (-1, -1, 3, 3))] + _tie(40, 0, 41, 2)
    fig, bad = _figures(_write(tmp_path, shapes))
    assert fig["lu_b_nplus_areas"] == 0
    assert not bad


def test_lu_b_no_tie_fails(tmp_path):
    fig, bad = _figures(_write(tmp_path, _nplus(0, 0, 2, 2)))
    assert fig["lu_b_max_distance_um"] == float("inf")
    assert bad


# wide-line spacing

M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def _pair(layer, wide_w, space, run, narrow_w=0.2):
    """A wide line and a narrow one beside it, both `run` um long."""
    return [(layer, (0, 0, run, wide_w)),
            (layer, (0, wide_w + space, run, wide_w + space + narrow_w))]


def test_metal1_wide_at_0p25_passes(tmp_path):
    fig, bad = _figures(_write(tmp_path, _pair(M1, 0.5, 0.25, 5.0)))
    assert fig["m1_e_violations"] == 0 and not bad


def test_metal1_wide_at_0p20_fails(tmp_path):
    fig, bad = _figures(_write(tmp_path, _pair(M1, 0.5, 0.20, 5.0)))
    assert fig["m1_e_violations"] == 1
    assert fig["m1_e_min_space_um"] == pytest.approx(0.20, abs=0.001)
    assert bad and bad[0].startswith("M1.e")


def test_metal1_short_run_and_line_of_0p3_pass(tmp_path):
    # A run of 0.8 um is not over 1 um; a 0.3 um line is not wider than 0.3 um.
    short = _pair(M1, 0.5, 0.20, 0.8)
    exact = [(layer, (x1, y1 + 10, x2, y2 + 10)) for layer, (x1, y1, x2, y2) in _pair(M1, 0.3, 0.20, 5.0)]
    fig, bad = _figures(_write(tmp_path, short + exact))
    assert fig["m1_e_violations"] == 0 and not bad


def test_metal3_wide_at_0p25_passes(tmp_path):
    fig, bad = _figures(_write(tmp_path, _pair(M3, 0.5, 0.25, 5.0)))
    assert fig["m3_e_violations"] == 0 and not bad


def test_metal3_wide_at_0p23_fails(tmp_path):
    fig, bad = _figures(_write(tmp_path, _pair(M3, 0.5, 0.23, 5.0)))
    assert fig["m3_e_violations"] == 1 and fig["m3_e_min_space_um"] == pytest.approx(0.23, abs=0.001)
    # the same spacing on Metal1 (0.22 there) is legal
    fig1, _ = _figures(_write(tmp_path, _pair(M1, 0.5, 0.23, 5.0), "m1.gds"))
    assert fig1["m1_e_violations"] == 0


def test_metal2_10um_case_passes_at_0p65(tmp_path):
    fig, bad = _figures(_write(tmp_path, _pair(M2, 12.0, 0.65, 20.0)))
    assert fig["m2_f_violations"] == 0 and fig["m2_e_violations"] == 0 and not bad


def test_metal2_10um_case_fails_at_0p5(tmp_path):
    fig, bad = _figures(_write(tmp_path, _pair(M2, 12.0, 0.5, 20.0)))
    assert fig["m2_f_violations"] == 1 and fig["m2_e_violations"] == 0
    assert fig["m2_f_min_space_um"] == pytest.approx(0.5, abs=0.001)
    assert bad and bad[0].startswith("M2.f")


def test_metal2_10um_case_needs_the_run(tmp_path):
    # 12 um wide, 0.5 um away, but the narrow line faces it over 8 um only.
    shapes = [(M2, (0, 0, 20, 12)), (M2, (0, 12.5, 8, 12.7))]
    fig, bad = _figures(_write(tmp_path, shapes))
    assert fig["m2_f_violations"] == 0 and not bad


def test_topmetal2_at_5p5_passes(tmp_path):
    fig, bad = _figures(_write(tmp_path, _pair(TM2, 6.0, 5.5, 60.0, narrow_w=2.0)))
    assert fig["tm2_br_violations"] == 0 and not bad


def test_topmetal2_at_4_fails(tmp_path):
    fig, bad = _figures(_write(tmp_path, _pair(TM2, 6.0, 4.0, 60.0, narrow_w=2.0)))
    assert fig["tm2_br_violations"] == 1 and fig["tm2_br_min_space_um"] == pytest.approx(4.0, abs=0.001)
    # a run of 40 um is not over 50 um
    fig2, bad2 = _figures(_write(tmp_path, _pair(TM2, 6.0, 4.0, 40.0, narrow_w=2.0), "short.gds"))
    assert fig2["tm2_br_violations"] == 0 and not bad2


# missing or garbled input

def test_missing_gds_fails(tmp_path):
    assert R.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails():
    assert R.main([os.path.join(CASES, "layout_garbled_gds.txt")]) == 2


def test_empty_top_cell_fails(tmp_path):
    assert R.main([_write(tmp_path, [])]) == 2


def test_main_exit_codes(tmp_path, capsys):
    assert R.main([_write(tmp_path, _pair(M1, 0.5, 0.25, 5.0), "ok.gds")]) == 0
    assert R.main([_write(tmp_path, _pair(M1, 0.5, 0.20, 5.0), "bad.gds")]) == 1
    out = capsys.readouterr().out
    assert "m1_e_violations = 1" in out and "layout_rules: FAIL" in out
