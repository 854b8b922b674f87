#-------------------------------------------------------------------------------
# trim.py   trim range figures and the opposite passive corners
#-------------------------------------------------------------------------------
"""Trim range of the ETAL ramp at a corner, and the crossing of transistors with passives.

The trim search picks the lowest code k (0 to 15) whose ramp reaches 2.6 V in time. The steps
to spare are the codes left on either side of it:

    spare_low  = k
    spare_high = 15 - k      when code k reaches 2.6 V in time, else -1 (no code does)

and the range holds a corner with a step to spare when min(spare_low, spare_high) >= 1.

The crossing of fast transistors with slow passives (and the reverse) keeps a locked corner's
header and swaps its rppd and cap_cmim corners to the opposite end: bcs for wcs and back.
"""
from __future__ import annotations

import re

TOP_CODE = 15
OPPOSITE = {"bcs": "wcs", "wcs": "bcs"}
_PASSIVES = {"RES": "res", "CAP": "cap"}


def spare_steps(code: int, reached: bool, top: int = TOP_CODE) -> tuple[int, int]:
    """(spare_low, spare_high) for the code the search picked; spare_high is -1 when that code
    does not reach the target (the trim has run out)."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= top:
        raise ValueError(f"trim code must be an integer 0 to {top}: {code!r}")
    return code, (top - code) if reached else -1


def opposite_passives(header: str) -> str:
    """The header with the sections of cornerRES.lib and cornerCAP.lib swapped between bcs and
    wcs. Each must appear once, at bcs or wcs; anything else (typical passives, a missing or
    doubled line) raises ValueError."""
    out = header
    for lib, prefix in _PASSIVES.items():
        pattern = rf"(?m)^(\.lib\s+\S*corner{lib}\.lib\s+){prefix}_(\w+)\s*$"
        found = re.findall(pattern, out)
        if len(found) != 1:
            raise ValueError(f"header: expected one corner{lib}.lib line, found {len(found)}")
        end = found[0][1]
        if end not in OPPOSITE:
            raise ValueError(f"header: corner{lib}.lib at {prefix}_{end} has no opposite end")
        out = re.sub(pattern, lambda m: f"{m.group(1)}{prefix}_{OPPOSITE[end]}", out)
    return out


def passives_of(header: str) -> str:
    """The end (bcs, wcs, ...) of the header's cornerRES.lib section; it must appear once and
    match that of cornerCAP.lib, else ValueError."""
    ends = []
    for lib, prefix in _PASSIVES.items():
        found = re.findall(rf"(?m)^\.lib\s+\S*corner{lib}\.lib\s+{prefix}_(\w+)\s*$", header)
        if len(found) != 1:
            raise ValueError(f"header: expected one corner{lib}.lib line, found {len(found)}")
        ends.append(found[0])
    if ends[0] != ends[1]:
        raise ValueError(f"header: rppd at {ends[0]} but cap_cmim at {ends[1]}")
    return ends[0]

