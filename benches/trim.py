#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trim.py   trim range at the crossing of transistors and passives
#-------------------------------------------------------------------------------
from __future__ import annotations

import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from channel import BenchError, build_controller, env, header_text  # noqa: E402
import conv  # noqa: E402
from etal import linearity, trim  # noqa: E402


START = {"wcs": 14, "bcs": 1}


def main(argv: list[str]) -> int:
    here = argv == ["--here"]
    if argv and not here:
        raise BenchError(f"unknown arguments {argv}: only --here")
    folder = env("SIGNOFF_DIR")
    ctrl_lib = build_controller(folder, ROOT)
    if here:
        header = header_text()
        code, seen = conv.trim_find(os.path.join(folder, "search"), header)
    else:
        header = trim.opposite_passives(header_text())
        start = START[trim.passives_of(header)]
        code, seen = conv.trim_walk(os.path.join(folder, "search"), header, start)
    for k in sorted(seen):
        print(f"# trim {k}: release to {conv.V_TOP} V in {seen[k]:.1f} clocks "
              f"(limit {conv.TRIM_LIMIT_CLOCKS})")
    reached = seen[code] <= conv.TRIM_LIMIT_CLOCKS
    low, high = trim.spare_steps(code, reached)
    print(f"trim_code = {code}")
    if reached:
        print(f"trim_clocks = {seen[code]:.2f}")
    else:
        print(f"# no code reaches {conv.V_TOP} V in time; code {code} kept")
    print(f"spare_low = {low}")
    print(f"spare_high = {high}")
    print(f"spare_min = {min(low, high)}")

    fr = conv.run_frame(folder, header, ctrl_lib, code, "1.3V", "1.3", 0)
    print(f"code_1v3 = {int(fr['code'])}")
    print(f"code_err_1v3_lsb = {linearity.code_error(fr['code'], 1.3):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ValueError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        sys.exit(1)
