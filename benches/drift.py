#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# drift.py   slope drift at a trim kept from 27 C
#-------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from channel import BenchError, build_controller, env, header_text  # noqa: E402
import conv  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_VDDD = 1.2


def at_trim_conditions(header: str) -> str:
    """The corner's header with temperature and supplies set to the trim conditions."""
    out, n = re.subn(r"(?m)^\.temp\s+\S+", f".temp {TRIM_TEMP:g}", header)
    if n != 1:
        raise BenchError(f"header: expected one .temp line, found {n}")
    out, n = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={TRIM_VDD:g}", out)
    if n != 1:
        raise BenchError(f"header: expected one '.param vdd=' line, found {n}")
    out, n = re.subn(r"(?m)^\.param\s+vddd\s*=\s*\S+", f".param vddd={TRIM_VDDD:g}", out)
    if n != 1:
        raise BenchError(f"header: expected one '.param vddd=' line, found {n}")
    return out


def main() -> int:
    folder = env("SIGNOFF_DIR")
    header = header_text()
    trim_header = at_trim_conditions(header)
    ctrl_lib = build_controller(folder, ROOT)

    trim, seen = conv.trim_find(os.path.join(folder, "at_trim"), trim_header)
    for k in sorted(seen):
        print(f"# at 27 C, 3.3 V: trim {k} reaches {conv.V_TOP} V in {seen[k]:.1f} clocks")
    if seen[trim] > conv.TRIM_LIMIT_CLOCKS:
        raise BenchError("no trim code reaches 2.6 V in time at the trim conditions")
    # a window of 1400 clocks: a slope up to 35 % below the trimmed one is still measured
    here = conv.ramp_clocks(os.path.join(folder, "at_corner"), header, trim, window=1400)
    print(f"trim_code = {trim}")
    print(f"clocks_at_trim = {seen[trim]:.2f}")
    if here == float("inf"):
        print("# at this corner the ramp never reaches 2.6 V in the run")
        raise BenchError("the ramp at the kept trim did not reach 2.6 V in its window")
    print(f"clocks_here = {here:.2f}")
    drift = 100.0 * (here / seen[trim] - 1.0)
    print(f"slope_drift_pct = {drift:.3f}")
    print(f"slope_drift_abs_pct = {abs(drift):.3f}")
    fr = conv.run_frame(folder, header, ctrl_lib, trim, "2.5V", "2.5", 0)
    print(f"code_2v5 = {int(fr['code'])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as exc:
        print(f"drift: {exc}", file=sys.stderr)
        sys.exit(1)
