#-------------------------------------------------------------------------------
# channel.py   deck pieces for the whole-channel command benches
#-------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import subprocess

T_CLK = 78.125e-9          # 12.8 MHz
T_RST = 4.02e-6            # rst_n rises here
RESET_SYNC = 2             # edges that etal_ctrl's reset synchroniser holds after rst_n rises
# clock edges cross VDDD/2 at 0.5 ns + k T_CLK; the first after T_RST plus RESET_SYNC begins clock 0
K0 = int((T_RST - 0.5e-9) / T_CLK) + 1 + RESET_SYNC
T0 = 0.5e-9 + K0 * T_CLK   # start of clock 0 of frame 1

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(RuntimeError):
    """A simulation that failed or a figure that could not be read: the bench fails."""


def env(name: str) -> str:
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"{name} is not set: this bench runs under signoff (a command bench)")
    return val


def kit_root() -> str:
    return os.path.join(env("PDK_ROOT"), "ihp-sg13g2")


def stdcells() -> str:
    path = os.path.join(kit_root(), "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise BenchError(f"kit cell netlist missing: {path}")
    return path


def header_text() -> str:
    """The header that signoff wrote: a file name, or the text itself."""
    hdr = env("SIGNOFF_HEADER")
    if os.path.isfile(hdr):
        with open(hdr) as fh:
            return fh.read()
    if ".lib" in hdr or ".temp" in hdr:
        return hdr
    raise BenchError(f"SIGNOFF_HEADER is neither a file nor a header: {hdr[:80]!r}")


def spiceinit(folder: str) -> None:
    """ngspice reads .spiceinit from its working folder: load the kit's compiled models."""
    osdi_dir = os.path.join(kit_root(), "libs.tech", "ngspice", "osdi")
    lines = []
    for name in OSDI:
        path = os.path.join(osdi_dir, name)
        if not os.path.isfile(path):
            raise BenchError(f"compiled model missing: {path}")
        lines.append(f"osdi '{path}'")
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


VLNGGEN = "/usr/local/share/ngspice/scripts/vlnggen"


def build_controller(folder: str, root: str) -> str:
    """Build rtl/etal_ctrl.sv (through the vector wrapper benches/cosim/etal_ctrl_vl.sv) into a
    Verilator shared library for d_cosim, in the run folder; returns its path. ngspice's own
    script vlnggen runs Verilator and g++ (its flags: -fpic, no -march)."""
    out_dir = os.path.join(folder, "ctrl_vl")
    os.makedirs(out_dir, exist_ok=True)
    srcs = [os.path.join(root, "benches", "cosim", "etal_ctrl_vl.sv"),
            os.path.join(root, "rtl", "etal_ctrl.sv")]
    for src in srcs:
        if not os.path.isfile(src):
            raise BenchError(f"controller source missing: {src}")
    if not os.path.isfile(VLNGGEN):
        raise BenchError(f"ngspice's vlnggen script is missing: {VLNGGEN}")
    log = os.path.join(out_dir, "vlnggen.log")
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "--", VLNGGEN, *srcs], cwd=out_dir, stdout=fh,
                           stderr=subprocess.STDOUT)
    libs = [f for f in os.listdir(out_dir) if f.endswith(".so")]
    if r.returncode != 0 or len(libs) != 1:
        raise BenchError(f"vlnggen did not build one shared library (exit {r.returncode},"
                         f" found {libs}); see {log}")
    lib = os.path.join(out_dir, "etal_ctrl_vl.so")
    os.replace(os.path.join(out_dir, libs[0]), lib)
    return lib


def includes(root: str, netlist: str | None = None) -> str:
    netlist = netlist or env("SIGNOFF_NETLIST")
    return (f".include {netlist}\n"
            f".include {os.path.join(root, 'ip', 'etal_adc.spice')}\n"
            f".include {stdcells()}\n")


def probe_top(root: str) -> str:
    """ip/etal_adc.spice as etal_adc_probe: the same top with a 0 V source, Vprobe, in the
    comparator's ramp input lead (i(v.xadc.vprobe) is the current into the comparator's inp)."""
    with open(os.path.join(root, "ip", "etal_adc.spice")) as fh:
        text = fh.read()
    text, n_sub = re.subn(r"(?m)^\.subckt etal_adc ", ".subckt etal_adc_probe ", text)
    text, n_end = re.subn(r"(?m)^\.ends etal_adc\b.*$",
                          "Vprobe vramp vramp_cmp 0\n.ends etal_adc_probe", text)
    text, n_cmp = re.subn(r"(?m)^(Xcmp\s+\S+\s+\S+\s+)vramp\b", r"\1vramp_cmp", text)
    if (n_sub, n_end, n_cmp) != (1, 1, 1):
        raise BenchError("ip/etal_adc.spice: no single etal_adc subcircuit with an Xcmp on vramp")
    return text


def adc_instance() -> str:
    return "Xadc vdda 0 vddd vin smp rrst tst t3 t2 t1 t0 cmp etal_adc\n"


def supplies(t_up: float = 1e-6, vdda_late: float = 0.0) -> str:
    """VDDA and VDDD rise from 0 over t_up, each through 1 Ohm, VDDA vdda_late seconds after
    VDDD; the input pin through 1 kOhm from a bench source (vin_s), as a sensor divider's
    output would drive it."""
    vdda = (f"pwl(0 0 {t_up:g} {{vdd}})" if vdda_late <= 0 else
            f"pwl(0 0 {vdda_late:g} 0 {vdda_late + t_up:g} {{vdd}})")
    return (f"Vdda vdda_s 0 {vdda}\n"
            "Rdda vdda_s vdda 1\n"
            f"Vddd vddd_s 0 pwl(0 0 {t_up:g} {{vddd}})\n"
            "Rddd vddd_s vddd 1\n"
            "Rin vin_s vin 1k\n"
            "Cpin vin 0 2p\n")


CONTROLS = ("smp", "rrst", "tst", "t3", "t2", "t1", "t0")   # etal_adc's 1.2 V control pins


def trim_bits(trim: int) -> list[int]:
    """The 4-bit trim code as bits, MSB first (trim[3] .. trim[0])."""
    return [(trim >> k) & 1 for k in (3, 2, 1, 0)]


def trim_sources(trim: int) -> str:
    """Bench sources ptr3..ptr0 at VDDD levels holding a trim code."""
    return "\n".join(f"Vtr{3 - k} ptr{3 - k} 0 {{{b}*vddd}}" for k, b in enumerate(trim_bits(trim)))


def kit_drivers(inputs: tuple[str, ...] | list[str]) -> str:
    """Kit sg13g2_buf_1 cells in transistors on VDDD driving etal_adc's control pins (CONTROLS,
    in order) from the given nodes, so that the level shifters see real edges."""
    if len(inputs) != len(CONTROLS):
        raise BenchError(f"kit_drivers: {len(inputs)} inputs for {len(CONTROLS)} control pins")
    return "\n".join(f"Xb{i} {pin} {src} vddd 0 sg13g2_buf_1"
                     for i, (pin, src) in enumerate(zip(CONTROLS, inputs)))


# the synchroniser flop's input on etal_lsd's output, as in use
CMP_LOAD = "Xlcmp ncmp cmp vddd 0 sg13g2_inv_1"


def write_clock(path: str, t_stop: float) -> str:
    """A 12.8 MHz clock as a d_source event file: rising at 0.5 ns + k T_CLK, falling half a
    period later (the edges of the analog bench pulse through an adc_bridge, without its four
    breakpoints a clock, which set the time step of a frame)."""
    n = int(t_stop / T_CLK) + 2
    with open(path, "w") as fh:
        fh.write("* time clk (etal channel benches, 12.8 MHz)\n0.0 0s\n")
        for k in range(n):
            t = 0.5e-9 + k * T_CLK
            fh.write(f"{t:.12e} 1s\n{t + T_CLK / 2:.12e} 0s\n")
    return path


def breakpoint_source(name: str, times: list[float]) -> str:
    """A source of no consequence (0 V into 1 kOhm) whose PWL corners at `times` put analog
    breakpoints there, holding ngspice's time step where a bench needs it."""
    points = " ".join(f"{t:.9e} 0" for t in times)
    return f"V{name} {name} 0 pwl({points})\nR{name} {name} 0 1k\n"


def edge_breakpoints(t_stop: float) -> str:
    """Breakpoints at the clock edges where the controller's outputs change (clocks 0, 200, 216
    and 1260 of each frame). With a 20 ns step ceiling and no breakpoint there, the step
    collapsed at clock 1260 in some frames (doc/failures/701)."""
    times = [0.0]
    frame = 0
    while T0 + frame * 1280 * T_CLK < t_stop:
        for k in (0, 200, 216, 1260):
            t = T0 + (frame * 1280 + k) * T_CLK
            if t < t_stop:
                times += [t - 2e-9, t, t + 1e-9]
        frame += 1
    return breakpoint_source("brk", times)


def startup_steps(t_end: float = 6e-6, step: float = 10e-9) -> str:
    """Breakpoints every `step` up to `t_end`, holding the time step to 10 ns while the supplies
    rise and the bias starts. With a 20 ns ceiling alone a ramp run stopped there at ff, 85 C,
    VDDA 3.0 V ("timestep too small" on etal_bias's loop node, doc/failures/502), and the hold
    bench at fast, 2.1 V (doc/failures/202)."""
    n = int(round(t_end / step))
    return breakpoint_source("bst", [k * step for k in range(n + 1)])


STEP_HOLD_HZ = 7e6         # at reltol 1e-4 (gear) the sine's own error allows 5.6 to 9.9 ns


def step_hold(name: str, t_start: float, t_end: float) -> str:
    """A source of no consequence, a 10 mV sine of 7 MHz into 1 kOhm and 1 pF between t_start
    and t_end (flat, at a zero, outside), whose truncation error holds ngspice's time step to
    10 ns or less there without breakpoints; the ceiling of the tran line applies elsewhere. A
    PWL corner cuts the next step to a tenth of its spacing and resets the integration order,
    so corners every 10 ns cost about 2.5 times the time points. The span must hold a whole
    number of periods."""
    periods = (t_end - t_start) * STEP_HOLD_HZ
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise BenchError(f"step_hold: {t_start:g} to {t_end:g} s is not a whole number of periods")
    return (f"B{name} {name} 0 V = 0.01*sin(2*pi*{STEP_HOLD_HZ:g}*(min(max(time, {t_start:.9g}),"
            f" {t_end:.9g}) - {t_start:.9g}))\n"
            f"R{name} {name} {name}c 1k\n"
            f"C{name} {name}c 0 1p\n")


def startup_hold(t_end: float = 3e-6) -> str:
    """step_hold while the supplies rise and the bias starts: against the stalls of
    doc/failures/202 and 502 (at 1.42 and 2.04 us), as startup_steps did with corners every
    10 ns, at about 0.4 of its time points."""
    return step_hold("bst", 0.0, t_end)


RELEASE_SPAN = 1e-6        # the switch chain after an rrst edge: S1, S2, balance, ramp switch


def release_hold(t_edge: float, name: str = "bsr") -> str:
    """step_hold over the microsecond after an rrst edge, where etal_ramp's and etal_cmp's
    delay chains switch 0.1 to 0.4 us after it with no bench breakpoint. The hold deck at typ,
    0.8 V stopped there at a 50 ns ceiling (doc/failures/204) and ran with this hold."""
    return step_hold(name, t_edge, t_edge + RELEASE_SPAN)


def frame_holds(t_stop: float) -> str:
    """release_hold after clocks 216 (rrst falls) and 1260 (rrst rises) of each frame."""
    text = ""
    frame = 0
    while T0 + frame * 1280 * T_CLK < t_stop:
        for k in (216, 1260):
            t = T0 + (frame * 1280 + k) * T_CLK
            if t < t_stop:
                text += release_hold(t, f"bsr{frame}_{k}")
        frame += 1
    return text


def controller(lib: str, tst: int, trim: int, clock_file: str | None = None) -> str:
    """etal_ctrl through d_cosim, its bench inputs, and the kit buffers on its outputs. The
    clock is a bench pulse through an adc_bridge, or, with clock_file, a d_source of the same
    edges (write_clock)."""
    if clock_file:
        clk = ["aclk [dclk] clksrc", f".model clksrc d_source(input_file=\"{clock_file}\")"]
        ins = "[prst ptst ptr3 ptr2 ptr1 ptr0 cmp] [drst dtst dt3 dt2 dt1 dt0 dcmp]"
    else:
        clk = ["Vclk pclk 0 PULSE(0 {vddd} 0 1n 1n 38.0625n 78.125n)"]
        ins = "[pclk prst ptst ptr3 ptr2 ptr1 ptr0 cmp] [dclk drst dtst dt3 dt2 dt1 dt0 dcmp]"
    lines = [
        "* -- bench clock (12.8 MHz) and reset; tst and trim held",
        *clk,
        f"Vrst prst 0 PWL(0 0 {T_RST:.6g} 0 {T_RST + 1e-9:.6g} {{vddd}})",
        f"Vtst ptst 0 {{{tst}*vddd}}",
        trim_sources(trim),
        CMP_LOAD,
        f"aadc {ins} abr",
        ".model abr adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}",
        "adut [dclk drst dtst dt3 dt2 dt1 dt0 dcmp]",
        "+ [dsmp drrst dtsto do3 do2 do1 do0 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 deoc] ctrl",
        f".model ctrl d_cosim simulation=\"{lib}\"",
        "adacc [dsmp drrst dtsto do3 do2 do1 do0] [bsmp brrst btst bt3 bt2 bt1 bt0] dbr",
        ".model dbr dac_bridge out_low=0 out_high={vddd} t_rise=3n t_fall=3n",
        kit_drivers(("bsmp", "brrst", "btst", "bt3", "bt2", "bt1", "bt0")),
        "adacr [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 deoc] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 eoc] rbr",
        ".model rbr dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n",
        "Bcode code 0 V = 512*v(c9)+256*v(c8)+128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)"
        "+4*v(c2)+2*v(c1)+v(c0)",
    ]
    return "\n".join(lines) + "\n"


_MEAS = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")


def run_ngspice(folder: str, deck_name: str, deck: str, may_fail: tuple[str, ...] = (),
                timeout_s: float | None = None) -> dict:
    """Write and run one deck in its own folder; returns the 'name = number' lines it printed.
    Raises BenchError when ngspice fails or reports an error. A failed measure is an error
    unless its name is in may_fail (a crossing that may not come); such a name is then simply
    missing from the result."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    path = os.path.join(folder, deck_name)
    with open(path, "w") as fh:
        fh.write(deck)
    log = os.path.join(folder, deck_name.rsplit(".", 1)[0] + ".log")
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=fh,
                           stderr=subprocess.STDOUT, timeout=timeout_s)
    with open(log) as fh:
        text = fh.read()
    if r.returncode != 0:
        raise BenchError(f"ngspice exited with {r.returncode} on {path}; see {log}")
    allowed = tuple(f"measure  {m}  " for m in may_fail) + tuple(f"meas tran {m} " for m in may_fail)
    for line in text.splitlines():
        low = line.lower()
        if not any(b in low for b in ("error", "fatal", "aborted", "timestep too small")):
            continue
        if any(a.lower() in low for a in allowed):
            continue
        raise BenchError(f"ngspice reported '{line.strip()}' on {path}; see {log}")
    vals = {}
    for line in text.splitlines():
        m = _MEAS.match(line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


def need(vals: dict, name: str, where: str) -> float:
    if name not in vals:
        raise BenchError(f"{where}: the measure '{name}' did not succeed")
    return vals[name]
