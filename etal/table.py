#-------------------------------------------------------------------------------
# table.py   whitespace tables that the benches write
#-------------------------------------------------------------------------------
"""Reading the whitespace tables that the benches write (one row a line, '#' lines comments)."""
from __future__ import annotations

import math
import os


def read_rows(path: str, ncols: int) -> list[list[float]]:
    """Rows of exactly `ncols` finite numbers from a table file.

    Blank lines and lines starting with '#' are skipped. Raises FileNotFoundError when the file
    is missing and ValueError on a line with another number of columns, a field that is not a
    number, or one that is not finite; an empty table is returned empty (the caller says how
    many rows it needs).
    """
    rows = []
    with open(path, encoding="ascii") as fh:
        for num, line in enumerate(fh, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            parts = text.split()
            if len(parts) != ncols:
                raise ValueError(f"{path}:{num}: expected {ncols} columns, got {len(parts)}: {text!r}")
            try:
                vals = [float(p) for p in parts]
            except ValueError as err:
                raise ValueError(f"{path}:{num}: not a number: {text!r}") from err
            if not all(math.isfinite(v) for v in vals):
                raise ValueError(f"{path}:{num}: not finite: {text!r}")
            rows.append(vals)
    return rows


def run_file(path: str, tool: str) -> str:
    """`path` itself when absolute, else the file of that name in the run folder $SIGNOFF_DIR.
    A relative name without SIGNOFF_DIR stops `tool` (SystemExit) with its reason."""
    if os.path.isabs(path):
        return path
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise SystemExit(f"{tool}: a relative table path needs SIGNOFF_DIR (the run folder)")
    return os.path.join(run_dir, path)
