#-------------------------------------------------------------------------------
# test_linearity.py   endpoint linearity figures
#-------------------------------------------------------------------------------
import math

import pytest

from etal import linearity as L


def ideal_codes(levels=(0.2, 1.3, 1.9, 2.4)):
    return {v: L.ideal_code(v) for v in levels}


def test_ideal_code_of_1v3_is_502():
    assert round(L.ideal_code(1.3)) == 502
    assert round(L.ideal_code(0.05)) == 0


def test_straight_line_has_no_error_whatever_its_gain_and_offset():
    codes = {v: 7.0 + 1.04 * L.ideal_code(v) for v in (0.2, 1.3, 1.9, 2.4)}
    assert L.lin_err(codes) == pytest.approx(0.0, abs=1e-9)


def test_known_bump_at_1v3_is_reported_with_its_sign():
    codes = ideal_codes()
    codes[1.3] += 1.25
    errs = L.endpoint_errors(codes)
    assert errs[1.3] == pytest.approx(1.25, abs=1e-9)
    assert errs[1.9] == pytest.approx(0.0, abs=1e-9)
    codes[1.3] -= 2.5  # the same size the other way round
    assert L.endpoint_errors(codes)[1.3] == pytest.approx(-1.25, abs=1e-9)
    assert L.lin_err(codes) == pytest.approx(1.25, abs=1e-9)


def test_worst_is_picked_in_both_orders():
    a = ideal_codes(); a[1.3] += 0.4; a[1.9] -= 1.1
    b = ideal_codes(); b[1.3] += 1.1; b[1.9] -= 0.4
    assert L.lin_err(a) == pytest.approx(1.1, abs=1e-9)
    assert L.lin_err(b) == pytest.approx(1.1, abs=1e-9)


def test_endpoint_error_moves_with_an_end_point():
    # moving c(2.4) up by 2 LSB tilts the line: at 1.3 V (half way) the error is -1 LSB
    codes = ideal_codes(); codes[2.4] += 2.0
    assert L.endpoint_errors(codes)[1.3] == pytest.approx(-1.0, abs=1e-9)


def test_code_error_against_502():
    assert L.code_error(502, 1.3) == 0
    assert L.code_error(527, 1.3) == 25
    assert L.code_error(477, 1.3) == 25


@pytest.mark.parametrize("bad", [
    {0.2: 60, 1.3: 502, 1.9: 743},            # no 2.4 V
    {0.2: 60, 1.3: 502, 2.4: 944},            # no 1.9 V
    {0.2: 60, 1.3: "x", 1.9: 743, 2.4: 944},  # garbled code
    {0.2: 60, 1.3: math.nan, 1.9: 743, 2.4: 944},
    {0.2: 944, 1.3: 502, 1.9: 743, 2.4: 60},  # falling ends: swapped polarity
])
def test_bad_input_raises(bad):
    with pytest.raises(ValueError):
        L.lin_err(bad)


def test_rises_strictly():
    assert L.rises_strictly({0.2: 60, 1.3: 502, 1.9: 743, 2.4: 944})
    assert not L.rises_strictly({0.2: 60, 1.3: 502, 1.9: 502, 2.4: 944})
    assert not L.rises_strictly({0.2: 1023, 1.3: 1023, 1.9: 1023, 2.4: 1023})
    with pytest.raises(ValueError):
        L.rises_strictly({0.2: 60})
