#-------------------------------------------------------------------------------
# test_merge_units.py   parallel units of an extracted netlist as one device
#-------------------------------------------------------------------------------
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

spec = importlib.util.spec_from_file_location("merge_units", os.path.join(ROOT, "layout", "merge_units.py"))
merge_units = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_units)


def devices(lines):
    return [ln.split() for ln in lines if ln.split() and ln.split()[0].startswith("X")]


def test_known_units_merge():
    with open(os.path.join(CASES, "merge_units_known.spice")) as fh:
        out, n_in, n_out = merge_units.merge(fh.readlines())
    assert (n_in, n_out) == (4, 2)
    mos = {t[5]: dict(p.split("=") for p in t[6:]) for t in devices(out) if t[5].startswith("sg13")}
    assert merge_units.value(mos["sg13_hv_pmos"]["w"]) == pytest.approx(30e-6)
    assert mos["sg13_hv_pmos"]["ng"] == "3"
    assert merge_units.value(mos["sg13_hv_pmos"]["ad"]) == pytest.approx(10.2e-12)
    assert merge_units.value(mos["sg13_hv_nmos"]["w"]) == pytest.approx(5e-6)
    assert mos["sg13_hv_nmos"]["ng"] == "1"
    # the resistor segment, the wiring capacitor and the floating-node resistor stay
    assert any(t[0] == "X4" and "rppd" in t for t in devices(out))
    assert any(ln.startswith("Cw0 ") for ln in out)
    assert any(ln.startswith("Rfloat0 ") for ln in out)
    # the merged devices close the subcircuit
    assert out[-1] == ".ends cell"


def test_other_length_stays_apart():
    lines = [".subckt c a b\n",
             "X0 a g b a sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=4u\n",
             "X1 a g b a sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=2u\n",
             ".ends c\n"]
    _, n_in, n_out = merge_units.merge(lines)
    assert (n_in, n_out) == (2, 2)


def test_unknown_line_fails():
    with pytest.raises(ValueError):
        merge_units.merge([".subckt c a b\n", "L1 a b 1n\n", ".ends c\n"])


def test_device_without_length_fails():
    with pytest.raises(ValueError):
        merge_units.merge([".subckt c a b\n", "X0 a g b a sg13_hv_pmos w=10u\n", ".ends c\n"])
