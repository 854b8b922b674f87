#-------------------------------------------------------------------------------
# make_plots.py   datasheet plots from a sign-off run's tables
#-------------------------------------------------------------------------------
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
from etal import histogram, linearity, table  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model as model_bench  # noqa: E402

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
    ax2.set_ylabel("offset after the auto-zero (uV)")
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


def read_stab_table(path):
    """stab bench's stab_table.txt: `smp level_v fu_hz pm_deg` rows (smp 1 tracking, 0 open)."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"stab table missing: {path}")
    arr = np.array(table.read_rows(path, 4), dtype=float)
    if len(arr) < 10:
        raise ValueError(f"{path}: {len(arr)} rows, too few for a stab table")
    return arr


def plot_stab(spec, corners, out, run, view):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paths = [os.path.join(spec, "stab", c, "stab_table.txt") for c in corners]
    fig, ax = plt.subplots(figsize=(6.4, 3.9), dpi=100)
    for c, p in zip(corners, paths):
        arr = read_stab_table(p)
        color, _ = STYLE.get(c, (None, "-"))
        for smp, ls, what in ((1, "-", "tracking"), (0, ":", "sampler open")):
            rows = arr[arr[:, 0] == smp]
            if len(rows) == 0:
                raise ValueError(f"{p}: no rows with the sampler {what}")
            ax.plot(rows[:, 1], rows[:, 3], color=color, ls=ls, marker=".", ms=3, lw=1.2,
                    label=f"{c}, {what}: min {rows[:, 3].min():.1f} deg")
    ax.axhline(55, color="0.5", lw=0.8, ls="--")
    ax.set_xlabel("input (V)")
    ax.set_ylabel("phase margin (deg)")
    ax.set_xlim(0.1, 2.5)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6.5, ncol=2)
    ax.set_title("etal_buf phase margin in unity gain, next stages as in use (row: >= 55 deg)",
                 fontsize=9)
    _caption(fig, f"{view}. stab bench (benches/stab.sp), {run}.")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out)
    plt.close(fig)


NOISE_LINES = [("vn_ktc_store_uv", "kT/C, C_S1"), ("vn_ktc_ramp_uv", "kT/C, C_R"),
               ("vn_buffer_uv", "buffer, bias at bout"), ("vn_comparator_uv", "comparator, twice"),
               ("vn_ramp_uv", "ramp source"), ("vn_uv", "total (RSS)")]


def read_printed(path, names):
    """`name = number` lines of a bench's log, for the names asked; a missing one is an error."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"bench log missing: {path}")
    found = {}
    with open(path) as fh:
        for line in fh:
            parts = line.split(" = ")
            if len(parts) == 2 and parts[0].strip() in names:
                found[parts[0].strip()] = float(parts[1])
    missing = [n for n in names if n not in found or not np.isfinite(found[n])]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return found


def plot_noise(spec, corners, out, run, view):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = [n for n, _ in NOISE_LINES]
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    width = 0.8 / len(corners)
    x = np.arange(len(NOISE_LINES))
    for i, c in enumerate(corners):
        vals = read_printed(os.path.join(spec, "noise", c, "command.log"), names)
        color, _ = STYLE.get(c, (None, "-"))
        ax.bar(x + (i - (len(corners) - 1) / 2) * width, [vals[n] for n in names], width,
               color=color, alpha=0.75, label=f"{c}: {vals['vn_uv']:.0f} uV")
    ax.axhline(500, color="0.4", lw=0.8, ls="--")
    ax.axhline(300, color="0.6", lw=0.8, ls=":")
    ax.set_xticks(x, [label for _, label in NOISE_LINES], fontsize=7)
    ax.set_ylabel("input-referred noise (uV rms)")
    ax.grid(True, axis="y", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Channel noise lines at the worst level, an estimate (.noise plus kT/C)",
                 fontsize=9)
    _caption(fig, f"{view}. noise bench (benches/noise.py, benches/noise.sp, post etal.noise) at "
             f"the corner's searched trim, {run}. Limit 500 uV (dashed), stretch 300 uV (dotted).")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def plot_offset(spec, out, run, view, samples_min=10):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    base = os.path.join(spec, "offset")
    folders = sorted(f for f in os.listdir(base) if "_sample_" in f) if os.path.isdir(base) else []
    if len(folders) < samples_min:
        raise ValueError(f"{base}: {len(folders)} mismatch samples, {samples_min} at least")
    fig, ax = plt.subplots(figsize=(6.4, 3.9), dpi=100)
    resid = []
    for f in folders:
        rows = np.array(table.read_rows(os.path.join(base, f, "offset_table.txt"), 3))
        lev, tot = rows[:, 0], rows[:, 1]
        ax.plot(lev, tot, color="tab:blue", lw=0.7, alpha=0.6, marker=".", ms=2)
        line = np.interp(lev, [lev[0], lev[-1]], [tot[0], tot[-1]])
        resid.append(np.max(np.abs(tot - line)) / 2.490)
    resid = np.array(resid)
    ax.set_xlabel("input (V)")
    ax.set_ylabel("buffer + comparator offset (mV)")
    ax.grid(True, lw=0.3)
    ax.set_title(f"Offset over the input, {len(folders)} samples at typ; endpoint residual "
                 f"{resid.mean():.2f} +- {resid.std(ddof=1):.2f} LSB", fontsize=9)
    _caption(fig, f"{view}. offset bench (benches/offset.sp, post etal.offset), {run}.")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def read_hist_record(spec, corner):
    """The model bench's histogram record: one code a conversion, input rising from V_HIST[0]."""
    path = os.path.join(spec, "model", corner, "codes_hist.txt")
    codes = histogram.read_codes(path)
    if len(codes) < 1024 * 4:
        raise ValueError(f"{path}: {len(codes)} conversions, too few for a histogram")
    vin = model_bench.V_HIST[0] + np.arange(len(codes)) * linearity.LSB_V / model_bench.HITS_PER_CODE
    return vin, codes


def plot_model(spec, corners, out_transfer, out_dnl, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig1, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=80, sharex=False)
    fig2, axes = plt.subplots(len(corners), 1, figsize=(6.4, 1.6 * len(corners) + 1.0), dpi=80,
                              sharex=True, squeeze=False)
    for i, c in enumerate(corners):
        vin, codes = read_hist_record(spec, c)
        dnl, inl = histogram.dnl_inl(histogram.code_histogram(codes))
        color, ls = STYLE.get(c, (None, "-"))
        pick = slice(0, None, 200)
        ax1.plot(vin[pick], codes[pick], color=color, ls=ls, lw=1.0, label=c)
        ax2.plot(np.arange(1, 1024), inl, color=color, ls=ls, lw=0.9,
                 label=f"{c}: max |INL| {np.max(np.abs(inl)):.2f} LSB")
        ax = axes[i][0]
        ax.plot(np.arange(1, 1023), dnl, color=color, lw=0.5)
        ax.set_ylabel(f"DNL, {c} (LSB)", fontsize=7)
        ax.set_ylim(-0.5, 0.5)
        ax.grid(True, lw=0.3)
        ax.text(0.99, 0.9, f"max |DNL| {np.max(np.abs(dnl)):.3f} LSB", transform=ax.transAxes,
                ha="right", va="top", fontsize=7)
    ax1.set_xlabel("input (V)")
    ax1.set_ylabel("code")
    ax1.set_xlim(0, 2.9)
    ax1.grid(True, lw=0.3)
    ax1.legend(fontsize=7)
    ax1.set_title("Model transfer at the searched trim, and its endpoint INL (row: <= 1 LSB)",
                  fontsize=9)
    ax2.set_xlabel("code")
    ax2.set_ylabel("INL (LSB)")
    ax2.grid(True, lw=0.3)
    ax2.legend(fontsize=7)
    axes[-1][0].set_xlabel("code")
    axes[0][0].set_title("Model histogram DNL (row: <= 0.5 LSB)", fontsize=9)
    text = (f"Model, tables from the transistors at each corner (buffer extracted). model bench "
            f"(benches/model.py, model/etal_model.sv), {run}; {model_bench.HITS_PER_CODE} "
            f"conversions a code, noise drawn, fixed seed.")
    for fig, out in ((fig1, out_transfer), (fig2, out_dnl)):
        _caption(fig, text)
        fig.tight_layout(rect=(0, 0.06, 1, 1))
        fig.savefig(out)
        plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description="datasheet plots from a sign-off run's tables")
    ap.add_argument("--spec", required=True, help="the run's spec folder (build/signoff/etal/spec)")
    ap.add_argument("--run", required=True, help="the caption's name of the run")
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--out", default=HERE)
    ap.add_argument("--buffer-view", default="Buffer extracted, other blocks schematic")
    ap.add_argument("--cell-view", default="Schematic")
    args = ap.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    if not corners:
        raise SystemExit("make_plots: no corners")
    spec, out = args.spec, args.out
    plot_gm(os.path.join(spec, "gm"), corners, os.path.join(out, "gm_vcm.png"), args.run,
            view=args.buffer_view)
    plot_stab(spec, corners, os.path.join(out, "stab_pm.png"), args.run, args.buffer_view)
    plot_noise(spec, corners, os.path.join(out, "noise_lines.png"), args.run, args.buffer_view)
    plot_delay(os.path.join(spec, "cmp_delay"), corners, os.path.join(out, "cmp_delay.png"),
               args.run, view=args.cell_view)
    plot_offset(spec, os.path.join(out, "offset_mismatch.png"), args.run, args.buffer_view)
    plot_model(spec, corners, os.path.join(out, "model_transfer.png"),
               os.path.join(out, "model_dnl.png"), args.run)
    names = ["gm_vcm.png", "stab_pm.png", "noise_lines.png", "cmp_delay.png", "offset_mismatch.png",
             "model_transfer.png", "model_dnl.png"]
    for name in names:
        size = os.path.getsize(os.path.join(out, name))
        if size > 100_000:
            raise SystemExit(f"make_plots: {name} is {size} bytes, over 100 kB")
        print(f"{name}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
