#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# noise.py   channel noise at the corner's searched trim
#-------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from channel import BenchError, env, header_text, run_ngspice, trim_bits  # noqa: E402
import conv  # noqa: E402
from etal import noise  # noqa: E402

LEVELS = "0.1,1.3,2.5"
V_TOP_LEVEL = 2.5
DECK = os.path.join(ROOT, "benches", "noise.sp")
_TRIM_PARAM = re.compile(r"(?m)^\.param\s+t3\s*=.*$")


def noise_deck(header: str, netlist: str, trim: int) -> str:
    with open(DECK) as fh:
        title, body = fh.read().split("\n", 1)
    t3, t2, t1, t0 = trim_bits(trim)
    body, n = _TRIM_PARAM.subn(f".param t3 = {t3} t2 = {t2} t1 = {t1} t0 = {t0}", body)
    if n != 1:
        raise BenchError(f"{DECK}: expected one '.param t3 = ...' line, found {n}")
    return f"{title} (trim {trim})\n{header}\n.include {netlist}\n{body}"


def main() -> int:
    folder = env("SIGNOFF_DIR")
    netlist = env("SIGNOFF_NETLIST")
    env("SIGNOFF_TEMP")
    header = header_text()

    trim, seen = conv.trim_required(os.path.join(folder, "trim"), header)
    window = noise.count_window_s(seen[trim], V_TOP_LEVEL, conv.V_TOP)
    print(f"trim_code = {trim}")
    print(f"window_us = {window * 1e6:.3f}")

    vals = run_ngspice(folder, "noise.sp", noise_deck(header, netlist, trim))
    for k in range(3):
        if f"ramp_current_{k}_ua" not in vals:
            raise BenchError(f"the noise deck printed no ramp current at level {k}")
    sys.stdout.flush()
    return noise.main(["--levels", LEVELS, "--window", f"{window:.6e}"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as exc:
        print(f"noise: {exc}", file=sys.stderr)
        sys.exit(1)
