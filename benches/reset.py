#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# reset.py   controller's reset test in Icarus
#-------------------------------------------------------------------------------
from __future__ import annotations

import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

from logic import BenchError, simulate  # noqa: E402

SOURCES = ["rtl/etal_ctrl.sv", "tb/etal_reset_tb.sv"]


def main() -> int:
    found = simulate("etal_reset_tb", SOURCES, [], ("samples", "x_outputs"), "x_outputs",
                     "samples")
    for name in ("samples", "x_outputs"):
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.SubprocessError) as err:
        print(f"reset bench: {err}", file=sys.stderr)
        sys.exit(1)
