#-------------------------------------------------------------------------------
# test_logic_counts.py   count lines of the Icarus benches
#-------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402

NAMES = ("conversions", "checks", "failures")


def test_known_counts():
    text = "frame 3: code 12\nconversions = 45\nchecks = 497719\nfailures = 2\n"
    assert logic.counts(text, NAMES) == {"conversions": 45, "checks": 497719, "failures": 2}


def test_order_does_not_matter():
    text = "failures = 0\nchecks = 10\nconversions = 3\n"
    assert logic.counts(text, NAMES)["checks"] == 10


@pytest.mark.parametrize("text", [
    "conversions = 45\nchecks = 9\n",                              # missing
    "conversions = 45\nchecks = 9\nfailures = x\n",                # garbled
    "conversions = 45\nchecks = 9\nfailures = 0\nfailures = 0\n",  # twice
    "",                                                            # empty
])
def test_bad_logs_fail(text):
    with pytest.raises(logic.BenchError):
        logic.counts(text, NAMES)
