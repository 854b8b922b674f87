#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# logic.py   controller's self-checking bench around the model
#-------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from etal import model_tables  # noqa: E402

TIMEOUT_S = 300
SEED = 1
SOURCES = ["rtl/etal_ctrl.sv", "model/etal_model.sv", "tb/etal_logic_tb.sv"]

COUNT = re.compile(r"^(\w+) = (\d+)$")
ALARM = re.compile(r"error|warning|fatal|time-out", re.IGNORECASE)


class BenchError(RuntimeError):
    """A build, run or log that did not give the bench's counts: the bench fails."""


def run_dir() -> str:
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise BenchError("SIGNOFF_DIR is not set: this bench runs under signoff (a command bench)")
    os.makedirs(path, exist_ok=True)
    return path


def counts(text: str, names: tuple[str, ...]) -> dict[str, int]:
    """Each of `names` printed once as 'name = N' on a line of its own."""
    found: dict[str, int] = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"'{match.group(1)}' printed twice")
            found[match.group(1)] = int(match.group(2))
        elif line.strip().split(" ")[0] in names:
            raise BenchError(f"unparsed count line: {line.strip()}")
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


def simulate(top: str, sources: list[str], plusargs: list[str], names: tuple[str, ...],
             failing: str, total: str) -> dict[str, int]:
    """Build `top` with Icarus in the run folder, run it and read its counts.

    The bench ends with $finish when `failing` is 0 and with $fatal otherwise: any other exit,
    a time-out, an alarm line of its own or a count missing fails the bench."""
    out = run_dir()
    image = os.path.join(out, f"{top}.vvp")
    paths = [os.path.join(ROOT, s) for s in sources]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"missing source {path}")

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, *paths],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    with open(os.path.join(out, f"{top}.build.log"), "w") as fh:
        fh.write(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    try:
        run = subprocess.run(["vvp", "-n", image, *plusargs], capture_output=True, text=True,
                             timeout=TIMEOUT_S, cwd=out)
    except subprocess.TimeoutExpired as err:
        raise BenchError(f"vvp {top} passed {TIMEOUT_S} s") from err
    text = run.stdout + run.stderr
    with open(os.path.join(out, f"{top}.log"), "w") as fh:
        fh.write(text)

    found = counts(text, names)
    if found[total] == 0:
        raise BenchError(f"{top} ran no {total}")
    own_fatal = re.compile(rf"^FATAL: .*: {top}: {found[failing]} ")
    for line in text.splitlines():
        if ALARM.search(line) and not (found[failing] and own_fatal.match(line)):
            raise BenchError(f"{top}: {line.strip()}")
    if run.returncode != (1 if found[failing] else 0):
        raise BenchError(f"vvp {top} exited {run.returncode} with {failing} = {found[failing]}")

    for line in [x for x in text.splitlines() if x.startswith(("FAIL", "X at"))][:20]:
        print(f"  {line}")
    return found


def main() -> int:
    out = run_dir()
    tables = os.path.join(out, "nominal_tables.txt")
    model_tables.write(tables, model_tables.nominal())
    found = simulate("etal_logic_tb", SOURCES, [f"+tables={tables}", f"+seed={SEED}"],
                     ("conversions", "checks", "failures"), "failures", "checks")
    for name in ("conversions", "checks", "failures"):
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_tables.TableError, OSError, subprocess.SubprocessError) as err:
        print(f"logic bench: {err}", file=sys.stderr)
        sys.exit(1)
