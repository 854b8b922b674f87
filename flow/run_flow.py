#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# run_flow.py   stock OpenROAD flow of etal_ctrl, then its judgement
#-------------------------------------------------------------------------------
"""run_flow: etal_ctrl through the stock OpenROAD flow on ihp-sg13g2, judged.

Usage: python3 flow/run_flow.py [FOLDER]     (default $SIGNOFF_DIR)

violations: the detailed router's DRC errors, antenna violations, the items of the flow's
KLayout deck less its chip density rules (doc/failures/821, printed apart as drc_density_items),
and OpenSTA's slew, capacitance and fanout violations at the worse corner.
slack_ns: OpenSTA on the final netlist and parasitics, at the kit's slow and fast Liberty one at
a time, under flow/etal_ctrl.sdc with its 5 % derate: the worst setup, hold, recovery, removal
and output slack.
"""
from __future__ import annotations

import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW = Path(__file__).resolve().parent
DESIGN = "etal_ctrl"
PLATFORM = "ihp-sg13g2"
THREADS = 1
FLOW_MINUTES = 20
STA_MINUTES = 5
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
CHECKS = ["setup", "hold", "recovery", "removal", "output_setup", "output_hold"]


class FlowError(Exception):
    pass


# ---- reports ----------------------------------------------------------------------------------

def route_violations(metrics: dict) -> tuple[int, int]:
    """(DRC errors, antenna nets and pins) left by the detailed router, from 5_2_route.json."""
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins"]
    missing = [key for key in keys if not isinstance(metrics.get(key), int)]
    if missing:
        raise FlowError(f"the route metrics lack {', '.join(missing)}")
    return metrics[keys[0]], metrics[keys[1]] + metrics[keys[2]]


def is_density_rule(description: str) -> bool:
    """A chip density rule: 'Global ... density' or a coverage ratio over a chip window."""
    text = description.lower()
    return ("global" in text and "density" in text) or "chip area" in text


def drc_items(lyrdb: str) -> tuple[dict[str, int], dict[str, int]]:
    """({rule: items}, {density rule: items}) of a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as exc:
        raise FlowError(f"the DRC report does not parse: {exc}") from exc
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowError("the DRC report has no categories or items")
    described = {}
    for category in categories.iter("category"):
        described[category.findtext("name", "").strip("'")] = category.findtext("description", "")
    rules: dict[str, int] = {}
    density: dict[str, int] = {}
    for item in items.findall("item"):
        name = item.findtext("category", "").strip("'")
        if name not in described:
            raise FlowError(f"the DRC item of '{name}' names no rule of the report")
        found = density if is_density_rule(described[name]) else rules
        found[name] = found.get(name, 0) + 1
    return rules, density


def sta_figures(text: str) -> dict[str, float]:
    """{key: value} of the 'etal_sta KEY VALUE' lines of flow/sta.tcl, which must end with done."""
    figures = {}
    for key, value in re.findall(r"(?m)^etal_sta (\S+) (\S+)$", text):
        try:
            figures[key] = float(value)
        except ValueError:
            figures[key] = math.nan
        if not math.isfinite(figures[key]):
            raise FlowError(f"OpenSTA printed {key} = {value}, not a finite number")
    if figures.get("done") != 1:
        raise FlowError("OpenSTA did not reach the end of flow/sta.tcl")
    missing = [key for key in [*CHECKS, "unannotated", "unchecked", "drv"] if key not in figures]
    if missing:
        raise FlowError(f"OpenSTA gave no {', '.join(missing)}")
    return figures


def worst_slack(figures: dict[str, dict[str, float]]) -> float:
    """Smallest slack over the corners and every check, ns."""
    return min(values[check] for values in figures.values() for check in CHECKS)


# ---- runs -------------------------------------------------------------------------------------

def run(command: list[str], log: Path, minutes: float, **options) -> str:
    """Run a command with its output in log; a non-zero exit or a time-out is a FlowError."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True, **options)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired as exc:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran over {minutes} minutes; see {log}") from exc
    text = log.read_text()
    if code != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{' '.join(command[:3])} ... exited {code}; see {log}\n{tail}")
    return text


def need(path: Path) -> Path:
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path


def environment(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"${name} is not set")
    return value


def main(argv: list[str]) -> int:
    folder = Path(argv[1] if len(argv) > 1 else environment("SIGNOFF_DIR")).resolve()
    flow_home = Path(environment("FLOW_HOME"))
    kit = Path(environment("PDK_ROOT"))
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # flow, up to the routed block and its DRC
    # The flow's `make lvs` is left out: it fails as installed.
    start = time.monotonic()
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}", "finish", "drc"], folder / "flow.log", FLOW_MINUTES)
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime
    print(f"# flow: {wall:.0f} s wall, {cpu:.0f} s CPU, NUM_CORES={THREADS}")

    # routing and DRC
    route_drc, antenna = route_violations(json.loads(need(logs / "5_2_route.json").read_text()))
    rules, density = drc_items(need(reports / "6_drc.lyrdb").read_text())
    for words, found in [("rules", rules), ("chip density rules, not counted", density)]:
        listed = ", ".join(f"{name} {count}" for name, count in sorted(found.items()))
        print(f"# KLayout DRC {words}: {listed or 'none'}")
    print(f"route_drc_errors = {route_drc}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_items = {sum(rules.values())}")
    print(f"drc_density_items = {sum(density.values())}")

    # design
    final = json.loads(need(logs / "6_report.json").read_text())
    for key, name, scale in [("finish__design__instance__count", "cells", 1),
                             ("finish__design__instance__area", "cell_area_um2", 1),
                             ("finish__design__core__area", "core_area_um2", 1),
                             ("finish__design__die__area", "die_area_um2", 1),
                             ("finish__design__instance__utilization", "utilisation_pct", 100)]:
        if not isinstance(final.get(key), (int, float)):
            raise FlowError(f"the final report lacks {key}")
        print(f"{name} = {final[key] * scale:.6g}")

    # timing, one corner a run
    figures = {}
    for corner, lib in CORNERS.items():
        settings = os.environ | {
            "ETAL_STA_CORNER": corner, "ETAL_STA_LIB": str(need(kit / KIT_LIB.format(lib))),
            "ETAL_STA_NETLIST": str(need(results / "6_final.v")),
            "ETAL_STA_SPEF": str(need(results / "6_final.spef")),
            "ETAL_STA_SDC": str(need(FLOW / "etal_ctrl.sdc"))}
        log = folder / f"sta_{corner}.log"
        text = run(["sta", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, STA_MINUTES,
                   env=settings, cwd=folder)
        values = figures[corner] = sta_figures(text)
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {values[check]:.4f}")
        for key in ["unannotated", "unchecked", "drv"]:
            print(f"{key}_{corner} = {values[key]:.0f}")
        if values["unannotated"] or values["unchecked"]:
            raise FlowError(f"at {corner}, {values['unannotated']:.0f} nets lack parasitics and "
                            f"{values['unchecked']:.0f} endpoints have no check; see {log}")
    drv = max(values["drv"] for values in figures.values())
    print(f"violations = {route_drc + antenna + sum(rules.values()) + int(drv)}")
    print(f"slack_ns = {worst_slack(figures):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except FlowError as exc:
        print(f"run_flow: {exc}", file=sys.stderr)
        sys.exit(1)
