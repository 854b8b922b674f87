#-------------------------------------------------------------------------------
# test_trim.py   trim range figures
#-------------------------------------------------------------------------------
import pytest

from etal import trim as T

FAST = """* fast
.lib /kit/models/cornerMOShv.lib mos_ff
.lib /kit/models/cornerRES.lib res_bcs
.lib /kit/models/cornerCAP.lib cap_bcs
.lib /kit/models/cornerHBT.lib hbt_bcs
.temp 85
.param vdd=3.6
"""


def test_spare_steps_on_both_sides_of_the_code():
    assert T.spare_steps(1, True) == (1, 14)
    assert T.spare_steps(14, True) == (14, 1)
    assert T.spare_steps(0, True) == (0, 15)


def test_a_code_that_does_not_reach_has_no_step_to_spare_above():
    assert T.spare_steps(15, False) == (15, -1)
    assert T.spare_steps(15, True) == (15, 0)


@pytest.mark.parametrize("bad", [-1, 16, 3.0, None, True])
def test_a_code_outside_the_trim_fails(bad):
    with pytest.raises(ValueError):
        T.spare_steps(bad, True)


def test_fast_passives_become_slow_and_nothing_else_moves():
    out = T.opposite_passives(FAST)
    assert "cornerRES.lib res_wcs" in out and "cornerCAP.lib cap_wcs" in out
    assert "res_bcs" not in out and "cap_bcs" not in out
    assert "mos_ff" in out and "hbt_bcs" in out and ".temp 85" in out


def test_swapping_twice_gives_the_header_back():
    assert T.opposite_passives(T.opposite_passives(FAST)) == FAST


def test_typical_passives_have_no_opposite_end():
    with pytest.raises(ValueError):
        T.opposite_passives(FAST.replace("res_bcs", "res_typ"))


@pytest.mark.parametrize("text", [FAST.replace(".lib /kit/models/cornerCAP.lib cap_bcs\n", ""),
                                  FAST + ".lib /kit/models/cornerRES.lib res_bcs\n", ""])
def test_a_missing_or_doubled_passive_line_fails(text):
    with pytest.raises(ValueError):
        T.opposite_passives(text)


def test_the_passive_end_is_read_back():
    assert T.passives_of(FAST) == "bcs"
    assert T.passives_of(T.opposite_passives(FAST)) == "wcs"


@pytest.mark.parametrize("text", [FAST.replace("cap_bcs", "cap_wcs"), "",
                                  FAST + ".lib /kit/models/cornerCAP.lib cap_bcs\n"])
def test_mixed_missing_or_doubled_passives_fail(text):
    with pytest.raises(ValueError):
        T.passives_of(text)
