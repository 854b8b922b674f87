#-------------------------------------------------------------------------------
# make_plots.py   datasheet plots from a sign-off run's tables
#-------------------------------------------------------------------------------
"""Datasheet plots of the buffer's gm and the comparator's delay and offset over common mode.

Reads the tables that the gm and cmp_delay benches leave in their run folders, one sub-folder a
corner (as `signoff sim CONFIG gm cmp_delay --corner typ,slow,fast` lays them out):
    GM_DIR/<corner>/gm_table.txt        vcm_V gm_S          (etal.gm, the gm bench's post)
    DELAY_DIR/<corner>/delay_table.txt  level_v delay_ns offset_mv   (benches/cmp_delay.sp)
and writes doc/plots/gm_vcm.png and doc/plots/cmp_delay.png. Each caption names the run folder,
the corners and the date of the tables, and the view of the cells (--gm-view, --delay-view).
A missing corner, a missing or garbled table is an error (exit non-zero), never a blank curve.

    python3 doc/plots/make_plots.py --gm-dir build/signoff/etal.sim.gm/spec/gm \
        --delay-dir build/signoff/etal.sim.cmp_delay/spec/cmp_delay [--corners typ,slow,fast] \
        [--gm-run TEXT] [--delay-run TEXT]   (the caption's name of each run; default its folder)
        [--gm-view TEXT] [--delay-view TEXT] (the caption's view of the cells; default Schematic)
"""

import argparse
import datetime
import os
import sys
import textwrap

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)

from etal import delay as D  # noqa: E402
from etal import table  # noqa: E402  (the table reader the cmp_delay bench's post uses)

STYLE = {"typ": ("k", "-"), "slow": ("tab:blue", "--"), "fast": ("tab:red", "-."),
         "xslow": ("tab:cyan", ":"), "xfast": ("tab:orange", ":")}


def read_gm_table(path):
    """Read etal.gm's gm_table.txt: `vcm_V gm_S` rows after `#` lines. Raises on a bad file."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"gm table missing: {path}")
    rows = table.read_rows(path, 2)
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} rows, too few for a gm table")
    arr = np.array(rows, dtype=float)
    if not np.all(np.isfinite(arr)) or np.any(arr[:, 1] <= 0):
        raise ValueError(f"{path}: a non-finite or non-positive gm")
    return arr[:, 0], arr[:, 1]


def _stamp(paths):
    """Date (UTC) of the newest of the files, for the caption."""
    t = max(os.path.getmtime(p) for p in paths)
    return datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def _caption(fig, text):
    """The caption under the axes, wrapped to the figure's width."""
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(text, 125)), fontsize=6.5, va="bottom")


def _rel(path):
    return os.path.relpath(os.path.abspath(path), ROOT)


def plot_gm(gm_dir, corners, out, run=None, limit=1.4, view="Schematic"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paths = [os.path.join(gm_dir, c, "gm_table.txt") for c in corners]
    fig, ax = plt.subplots(figsize=(6.4, 3.9), dpi=100)
    for c, p in zip(corners, paths):
        vcm, gm = read_gm_table(p)
        color, ls = STYLE.get(c, (None, "-"))
        ratio = gm.max() / gm.min()
        ax.plot(vcm, gm * 1e6, color=color, ls=ls, lw=1.3, label=f"{c}: max/min {ratio:.3f}")
    ax.set_xlabel("input common mode (V)")
    ax.set_ylabel("input-stage gm (uS)")
    ax.set_xlim(0.1, 2.5)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower center", ncol=len(corners))
    ax.set_title(f"etal_buf input-stage gm, 10 mV steps (row: max/min <= {limit})", fontsize=9)
    lo = ax.get_ylim()[0]
    ax.set_ylim(lo - 0.12 * (ax.get_ylim()[1] - lo), None)
    run = run or f"run {_rel(gm_dir)}/{{{','.join(corners)}}}"
    _caption(fig, f"{view}. gm bench (benches/gm.sp, post etal.gm), {run}, tables of "
             f"{_stamp(paths)}.")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def plot_delay(delay_dir, corners, out, run=None, view="Schematic"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paths = [os.path.join(delay_dir, c, "delay_table.txt") for c in corners]
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    for c, p in zip(corners, paths):
        lev, dly, ofs = D.read_table(p)
        D.check_levels(lev)
        order = np.argsort(lev)
        lev, dly, ofs = lev[order], dly[order], ofs[order]
        fig_d = D.delay_figures(lev, dly)
        color, ls = STYLE.get(c, (None, "-"))
        ax1.plot(lev, dly, color=color, ls=ls, marker=".", ms=3, lw=1.2,
                 label=f"{c}: max {fig_d['delay_max_ns']:.1f}, change {fig_d['delay_change_ns']:.1f} ns")
        ax2.plot(lev, ofs * 1e3, color=color, ls=ls, marker=".", ms=3, lw=1.2, label=c)
    ax1.axhline(60, color="0.5", lw=0.8, ls=":")
    ax1.set_ylabel("delay on 31.9 mV/us (ns)")
    ax1.set_title("etal_cmp delay and offset over common mode (DR-6: delay <= 60 ns, change <= 12 ns)",
                  fontsize=9)
    ax1.grid(True, lw=0.3)
    ax1.legend(fontsize=7)
    ax2.set_ylabel("offset, DC (uV)")
    ax2.set_xlabel("common mode (V)")
    ax2.set_xlim(0.1, 2.5)
    ax2.grid(True, lw=0.3)
    ax2.legend(fontsize=7)
    run = run or f"run {_rel(delay_dir)}/{{{','.join(corners)}}}"
    _caption(fig, f"{view}, no mismatch. cmp_delay bench (benches/cmp_delay.sp, post etal.delay), "
             f"{run}, tables of {_stamp(paths)}.")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gm-dir", default=os.path.join(ROOT, "build/signoff/etal.sim.gm/spec/gm"))
    ap.add_argument("--delay-dir",
                    default=os.path.join(ROOT, "build/signoff/etal.sim.cmp_delay/spec/cmp_delay"))
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--out", default=HERE)
    ap.add_argument("--gm-run", default=None, help="caption's name of the gm run (default: its folder)")
    ap.add_argument("--delay-run", default=None, help="caption's name of the cmp_delay run")
    ap.add_argument("--gm-view", default="Schematic", help="caption's view of the buffer")
    ap.add_argument("--delay-view", default="Schematic", help="caption's view of the cells")
    args = ap.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    if not corners:
        raise SystemExit("make_plots: no corners")
    plot_gm(args.gm_dir, corners, os.path.join(args.out, "gm_vcm.png"), args.gm_run,
            view=args.gm_view)
    plot_delay(args.delay_dir, corners, os.path.join(args.out, "cmp_delay.png"), args.delay_run,
               view=args.delay_view)
    for name in ("gm_vcm.png", "cmp_delay.png"):
        size = os.path.getsize(os.path.join(args.out, name))
        if size > 100_000:
            raise SystemExit(f"make_plots: {name} is {size} bytes, over 100 kB")
        print(f"{name}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
