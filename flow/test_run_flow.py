#-------------------------------------------------------------------------------
# test_run_flow.py   reports of the OpenROAD flow
#-------------------------------------------------------------------------------
"""Tests of flow/run_flow.py: known answers on small reports, and reports it must refuse."""
import pytest

from flow.run_flow import (CHECKS, FlowError, drc_items, is_density_rule, route_violations,
                           sta_figures, worst_slack)

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space = 0.18</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>M2Fil.h/k</name><description>Metal2 and Metal2:filler coverage ratio for any 800 x 800 \u00b5m\u00b2 chip area [%] = 25.00 .. 75.00</description></category>
 </categories>
 <cells><cell><name>etal_ctrl</name></cell></cells>
 <items>
  <item><category>'M1.b'</category><cell>etal_ctrl</cell><values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values></item>
  <item><category>'M1.b'</category><cell>etal_ctrl</cell><values><value>edge-pair: (0,2;1,2)/(0,2.1;1,2.1)</value></values></item>
  <item><category>'M1.j/k'</category><cell>etal_ctrl</cell><values><value>polygon: (0,0;0,9;9,9;9,0)</value></values></item>
  <item><category>'M2Fil.h/k'</category><cell>etal_ctrl</cell><values><value>polygon: (0,0;0,9;9,9;9,0)</value></values></item>
 </items>
</report-database>
"""

SLACKS = [62.1, 0.06, 76.2, 0.2, 61.4, 15.9]
STA = "\n".join([*(f"etal_sta {check} {slack}" for check, slack in zip(CHECKS, SLACKS)),
                 "etal_sta unannotated 0", "etal_sta unchecked 0", "etal_sta drv 0",
                 "Startpoint: sync1 (rising edge-triggered flip-flop clocked by clk)",
                 "etal_sta done 1"])


def test_drc_items_keeps_density_apart():
    rules, density = drc_items(LYRDB)
    assert rules == {"M1.b": 2}
    assert density == {"M1.j/k": 1, "M2Fil.h/k": 1}


def test_drc_item_of_unknown_rule_is_refused():
    with pytest.raises(FlowError):
        drc_items(LYRDB.replace("<category>'M1.b'</category>", "<category>'M9.z'</category>", 1))


def test_broken_drc_report_is_refused():
    with pytest.raises(FlowError):
        drc_items(LYRDB[:200])
    with pytest.raises(FlowError):
        drc_items("<report-database></report-database>")


def test_density_rules():
    assert is_density_rule("Global Activ density [%] = 35.00 .. 55.00")
    assert is_density_rule("Activ coverage ratio for any 800 x 800 um2 chip area [%] = 25 .. 65")
    assert not is_density_rule("Min. Metal1 space = 0.18")
    assert not is_density_rule("Min. Metal1 density within a cell")


def test_route_violations():
    metrics = {"detailedroute__route__drc_errors": 3,
               "detailedroute__antenna__violating__nets": 1,
               "detailedroute__antenna__violating__pins": 2}
    assert route_violations(metrics) == (3, 3)
    with pytest.raises(FlowError):
        route_violations({"detailedroute__route__drc_errors": 0})


def test_sta_figures_and_worst_slack():
    figures = sta_figures(STA)
    assert figures["hold"] == pytest.approx(0.06)
    other = dict(figures, removal=-0.01)
    assert worst_slack({"slow": figures, "fast": other}) == pytest.approx(-0.01)


def test_sta_without_its_end_or_a_check_is_refused():
    with pytest.raises(FlowError):
        sta_figures(STA.replace("etal_sta done 1", ""))
    with pytest.raises(FlowError):
        sta_figures(STA.replace("etal_sta recovery 76.2\n", ""))
    with pytest.raises(FlowError):
        sta_figures(STA.replace("etal_sta hold 0.06", "etal_sta hold NaN-ish"))
    with pytest.raises(FlowError):
        sta_figures(STA.replace("etal_sta hold 0.06", "etal_sta hold nan"))
