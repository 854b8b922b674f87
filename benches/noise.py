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
CMP = os.path.join(ROOT, "ip", "etal_cmp.spice")
CMIM_F_PER_M2 = 1.5e-3          # cap_cmim, 1.5 fF/um2
_TRIM_PARAM = re.compile(r"(?m)^\.param\s+t3\s*=.*$")
_STORE = re.compile(r"(?m)^XCS1A\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$")


def c_store() -> float:
    """The comparator's first storage capacitor (F), from its schematic: the extracted
    netlist keeps no device names."""
    with open(CMP) as fh:
        found = _STORE.findall(fh.read())
    if len(found) != 1:
        raise BenchError(f"{CMP}: expected one 'XCS1A a1 o1 cap_cmim w=..u l=..u' line, "
                         f"found {len(found)}")
    w, l = (float(x) * 1e-6 for x in found[0])
    return w * l * CMIM_F_PER_M2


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
    c_s = c_store()

    vals = run_ngspice(folder, "noise.sp", noise_deck(header, netlist, trim))
    for k in range(3):
        if f"ramp_current_{k}_ua" not in vals:
            raise BenchError(f"the noise deck printed no ramp current at level {k}")
    sys.stdout.flush()
    return noise.main(["--levels", LEVELS, "--clocks", f"{seen[trim]:.6g}",
                       "--vsearch", f"{conv.V_TOP:g}", "--c-store", f"{c_s:.6e}"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as exc:
        print(f"noise: {exc}", file=sys.stderr)
        sys.exit(1)
