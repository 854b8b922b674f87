#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# power.py   supply current over a conversion, logic included
#-------------------------------------------------------------------------------
from __future__ import annotations

import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from channel import (RESET_SYNC, T0, T_CLK, BenchError, adc_instance, build_controller, controller,  # noqa: E402
                     edge_breakpoints, env, frame_holds, header_text, includes, need,
                     run_ngspice, startup_hold, stdcells, supplies, trim_bits, write_clock)
from flow.v2spice import convert, kit_ports  # noqa: E402

WORKERS = int(os.environ.get("ETAL_WORKERS", "3"))
TRIM = 7          # replaced in main() by the trim search's code
ENDS = (0.1, 2.5)
LOGIC_CLOCKS = 64
FRAME = 1280

# ---- build ------------------------------------------------------------------------------------


def build_gates(folder: str) -> str:
    """yosys (flow/synth.tcl) and flow/v2spice.py into folder/flow; returns the .spice path."""
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not on PATH: the controller cannot be synthesised")
    out = os.path.join(folder, "flow")
    os.makedirs(out, exist_ok=True)
    log = os.path.join(out, "synth.log")
    r = subprocess.run(["yosys", "-q", "-c", "flow/synth.tcl", "-l", log], cwd=ROOT,
                       env=dict(os.environ, ETAL_FLOW_OUT=out), capture_output=True, text=True)
    verilog = os.path.join(out, "etal_ctrl.v")
    if r.returncode != 0 or not os.path.isfile(verilog):
        raise BenchError(f"yosys failed on flow/synth.tcl (see {log}):\n{r.stderr[-2000:]}")
    with open(verilog) as fh, open(stdcells()) as kit:
        text, cells = convert(fh.read(), kit_ports(kit.read()))
    path = os.path.join(out, "etal_ctrl_gates.spice")
    with open(path, "w") as fh:
        fh.write(text)
    print(f"# controller: {cells} sg13g2_stdcell instances ({path})")
    return path


# ---- analog frames ----------------------------------------------------------------------------


def controller_off_rail(lib: str, clock_file: str) -> str:
    """channel.controller() with its kit stand-ins moved from vddd to the uncounted vddd_x."""
    text = controller(lib, 0, TRIM, clock_file)
    text, n_buf = re.subn(r"(?m)^(Xb\d \S+ \S+) vddd 0 sg13g2_buf_1$", r"\1 vddd_x 0 sg13g2_buf_1",
                          text)
    text, n_inv = re.subn(r"(?m)^Xlcmp ncmp cmp vddd 0 sg13g2_inv_1$",
                          "Xlcmp ncmp cmp vddd_x 0 sg13g2_inv_1", text)
    if n_buf != 7 or n_inv != 1:
        raise BenchError(f"channel.controller() wiring changed: moved {n_buf} of 7 buffers and "
                         f"{n_inv} of 1 inverter to the uncounted rail")
    return text + "Vddd_x vddd_x 0 pwl(0 0 1u {vddd})\n"


def analog_deck(header: str, lib: str, v: float, clock_file: str) -> str:
    t1 = T0 + 200 * T_CLK
    t2 = t1 + FRAME * T_CLK
    t_stop = t2 + 0.1e-6
    t_code = T0 + 1262 * T_CLK
    write_clock(clock_file, t_stop)
    return f"""etal power: analog frame, input {v:.1f} V, trim {TRIM}
{header}
{includes(ROOT)}
{adc_instance()}{supplies()}
Vin vin_s 0 pwl(0 0 1u {v:g})
{controller_off_rail(lib, clock_file)}{edge_breakpoints(t_stop)}
{startup_hold()}{frame_holds(t_stop)}.save i(Vdda) i(Vddd) v(code) v(vdda)
+ v(xadc.smp_h)
.control
set num_threads=1
* the clock from an event list and breakpoints at the controller's edges, as in conv's frames
* (a pulse clock's four breakpoints a clock set the step), 50 ns ceiling after the start-up
tran 10n {t_stop:.6g} 0 50n uic
* one frame period: clock 200 of frame 1 (smp falls) to clock 200 of frame 2
meas tran ia avg i(Vdda) from={t1:.6g} to={t2:.6g}
meas tran id avg i(Vddd) from={t1:.6g} to={t2:.6g}
meas tran code find v(code) at={t_code:.6g}
meas tran vdda_v find v(vdda) at={t1:.6g}
* frame 2 begins tracking once inside the averaging window, and only once
meas tran t_smp2 when v(xadc.smp_h)=1.5 rise=1 from={t1:.6g}
meas tran t_smp3 when v(xadc.smp_h)=1.5 rise=2 from={t1:.6g}
.endc
.end
"""


def run_analog(folder: str, header: str, lib: str, v: float) -> dict:
    name = f"frame_{v:.1f}V"
    run_dir = os.path.join(folder, name)
    os.makedirs(run_dir, exist_ok=True)
    vals = run_ngspice(run_dir, "power.sp",
                       analog_deck(header, lib, v, os.path.join(run_dir, "clock.txt")),
                       may_fail=("t_smp3",))
    for k in ("ia", "id", "code", "vdda_v", "t_smp2"):
        need(vals, k, name)
    code = vals["code"]
    if abs(code - round(code)) > 0.01 or not 0 < round(code) < 1023:
        raise BenchError(f"{name}: the channel did not convert (code {code}); its current would "
                         "not be that of a conversion")
    t1 = T0 + 200 * T_CLK
    t2 = t1 + FRAME * T_CLK
    if not t1 < vals["t_smp2"] < t2 or vals.get("t_smp3", t2 + 1.0) < t2:
        raise BenchError(f"{name}: smp did not rise exactly once in the averaging window "
                         f"({t1:.6g} to {t2:.6g} s): the controller did not run one frame there")
    offset = (vals["t_smp2"] - (T0 + FRAME * T_CLK)) / T_CLK
    print(f"# {name}: frame 2 began tracking {offset:+.2f} clocks from T0 + 1280 clocks")
    return {"i_vdda": -vals["ia"] * 1e6, "i_vddd": -vals["id"] * 1e6, "code": round(code)}


# ---- logic window -----------------------------------------------------------------------------

T_RST_L = 0.2e-6
K0_L = int((T_RST_L + 1e-9 - 0.5e-9) / T_CLK) + 1 + RESET_SYNC
T0_L = 0.5e-9 + K0_L * T_CLK          # clock 0 of the first frame after reset


def gate_ports(gates: str) -> list[str]:
    with open(gates) as fh:
        for line in fh:
            if line.lower().startswith(".subckt"):
                return line.split()[2:]
    raise BenchError(f"no .subckt in {gates}")


def logic_deck(header: str, gates: str) -> str:
    ports = gate_ports(gates)
    want = ["clk", "rst_n", "tst", "trim_3", "trim_2", "trim_1", "trim_0", "cmp", "smp", "rrst",
            "tst_o", "trim_o_3", "trim_o_2", "trim_o_1", "trim_o_0"] + \
        [f"code_{i}" for i in range(9, -1, -1)] + ["eoc", "vddd", "vss"]
    if ports != want:
        raise BenchError(f"etal_ctrl_gates ports are not etal_ctrl's: {ports}")
    nodes = " ".join(p for p in ports[:-2]) + " vddd_c 0"
    bits = trim_bits(TRIM)
    t_end = T0_L + LOGIC_CLOCKS * T_CLK
    shifters = "\n".join(
        f"Xs{i} vdda vddd_s 0 {n} {n}_h {n}_hb etal_lsu\nC{i}a {n}_h 0 50f\nC{i}b {n}_hb 0 50f"
        for i, n in enumerate(["smp", "rrst", "tst_o", "trim_o_3", "trim_o_2", "trim_o_1",
                               "trim_o_0"]))
    loads = "\n".join(f"Cc{i} code_{i} 0 5f" for i in range(10)) + "\nCeoc eoc 0 5f"
    return f"""etal power: the synthesised controller in kit transistors, {LOGIC_CLOCKS} clocks
{header}
.option method=gear reltol=1e-3
.include {os.environ['SIGNOFF_NETLIST']}
.include {stdcells()}
.include {gates}
* -- rails: controller core (counted), clock buffer (counted), shifters' logic side (printed)
Vdda vdda 0 {{vdd}}
Vddd_c vddd_c 0 {{vddd}}
Vddd_k vddd_k 0 {{vddd}}
Vddd_s vddd_s 0 {{vddd}}
* -- 12.8 MHz bench clock (1 ns edges) through a kit buffer; reset released at {T_RST_L * 1e6:g} us
Vclk pclk 0 PULSE(0 {{vddd}} 0 1n 1n 38.0625n 78.125n)
Xck clk pclk vddd_k 0 sg13g2_buf_2
Vrst rst_n 0 PWL(0 0 {T_RST_L:.6g} 0 {T_RST_L + 1e-9:.6g} {{vddd}})
Vtst tst 0 0
""" + "\n".join(f"Vt{3 - k} trim_{3 - k} 0 {{{b}*vddd}}" for k, b in enumerate(bits)) + f"""
* -- comparator decision through etal_lsd, as in the channel (low: no crossing in the window)
Vcmp cmp_h 0 0
Xlsd vdda vddd_s 0 cmp_h cmp etal_lsd
Xdut {nodes} etal_ctrl_gates
* -- loads: seven etal_lsu with 50 fF of switch gates on each output; code and eoc 5 fF
{shifters}
{loads}
.save i(Vddd_c) i(Vddd_k) i(Vddd_s) i(Vdda) v(smp) v(smp_h) v(trim_o_3) v(trim_o_2)
+ v(trim_o_1) v(trim_o_0)
.control
set num_threads=1
tran 1n {t_end + 20e-9:.6g} 0 10n
meas tran ic avg i(Vddd_c) from={T0_L:.6g} to={t_end:.6g}
meas tran ik avg i(Vddd_k) from={T0_L:.6g} to={t_end:.6g}
meas tran is avg i(Vddd_s) from={T0_L:.6g} to={t_end:.6g}
meas tran ia avg i(Vdda) from={T0_L:.6g} to={t_end:.6g}
meas tran t_smp when v(smp)=0.6 rise=1
meas tran smp_h_end find v(smp_h) at={t_end:.6g}
meas tran to3 find v(trim_o_3) at={t_end:.6g}
meas tran to2 find v(trim_o_2) at={t_end:.6g}
meas tran to1 find v(trim_o_1) at={t_end:.6g}
meas tran to0 find v(trim_o_0) at={t_end:.6g}
.endc
.end
"""


def run_logic(folder: str, header: str, gates: str, vdd: float, vddd: float) -> dict:
    vals = run_ngspice(os.path.join(folder, "logic"), "logic.sp", logic_deck(header, gates))
    for k in ("ic", "ik", "is", "ia", "t_smp", "smp_h_end", "to3", "to2", "to1", "to0"):
        need(vals, k, "logic")
    # the controller ran: smp rose at clock 0, trim_o holds the trim, the shifter passed smp
    if not T0_L < vals["t_smp"] < T0_L + T_CLK:
        raise BenchError(f"logic: smp did not rise at clock 0 ({vals['t_smp']:.4g} s, clock 0 "
                         f"at {T0_L:.4g} s)")
    got = [int(vals[f"to{k}"] > vddd / 2) for k in (3, 2, 1, 0)]
    if got != trim_bits(TRIM):
        raise BenchError(f"logic: trim_o reads {got}, not the trim {TRIM}")
    if vals["smp_h_end"] < 0.9 * vdd:
        raise BenchError(f"logic: etal_lsu did not pass smp (smp_h {vals['smp_h_end']:.3f} V)")
    return {"i_ctrl": -vals["ic"] * 1e6, "i_clk": -vals["ik"] * 1e6,
            "i_lsu_vddd": -vals["is"] * 1e6, "i_lsu_vdda": -vals["ia"] * 1e6}


# ---- main -------------------------------------------------------------------------------------


def main() -> int:
    folder = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    vddd = float(env("SIGNOFF_VDDD"))
    env("SIGNOFF_NETLIST")
    header = header_text()
    global TRIM
    lib = build_controller(folder, ROOT)
    gates = build_gates(folder)

    import conv
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        trim, seen = conv.trim_find(os.path.join(folder, "trim"), header)
        if seen[trim] > conv.TRIM_LIMIT_CLOCKS:
            raise BenchError("no trim code reaches 2.6 V in time")
        TRIM = trim
        print(f"trim_code = {TRIM}")
        f_logic = pool.submit(run_logic, folder, header, gates, vdd, vddd)
        f_ends = {v: pool.submit(run_analog, folder, header, lib, v) for v in ENDS}
        logic = f_logic.result()
        ends = {v: f.result() for v, f in f_ends.items()}

    for v in ENDS:
        e = ends[v]
        tag = f"{v:.1f}".replace(".", "v")
        print(f"i_vdda_{tag}_ua = {e['i_vdda']:.3f}")
        print(f"i_vddd_{tag}_ua = {e['i_vddd']:.3f}")
        print(f"i_end_{tag}_ua = {e['i_vdda'] + e['i_vddd']:.3f}")
        print(f"code_{tag} = {e['code']}")
    worst = max(ENDS, key=lambda v: ends[v]["i_vdda"] + ends[v]["i_vddd"])
    i_analog = ends[worst]["i_vdda"] + ends[worst]["i_vddd"]
    i_logic = logic["i_ctrl"] + logic["i_clk"]
    print(f"# the larger end: {worst:.1f} V")
    print(f"i_analog_ua = {i_analog:.3f}")
    print(f"i_ctrl_ua = {logic['i_ctrl']:.3f}")
    print(f"i_clkbuf_ua = {logic['i_clk']:.3f}")
    print(f"# shifters in the logic run (counted in the analog frames, not added): VDDD "
          f"{logic['i_lsu_vddd']:.3f} uA, VDDA {logic['i_lsu_vdda']:.3f} uA")
    print(f"logic_clocks = {LOGIC_CLOCKS}")
    print(f"i_logic_ua = {i_logic:.3f}")
    print(f"i_avg_ua = {i_analog + i_logic:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as exc:
        print(f"power: {exc}", file=sys.stderr)
        sys.exit(1)
