#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py            Search testbench and reset test in Icarus
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "sar.sv")
SEARCH_TB = os.path.join(ROOT, "benches", "logic", "search_tb.sv")
RESET_TB = os.path.join(ROOT, "benches", "logic", "reset_tb.sv")
TABLE = os.path.join(ROOT, "tests", "cases", "dac_g_table.txt")

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
CELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell")
LIBERTY = os.path.join(CELLS, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
CELL_MODELS = [os.path.join(CELLS, "verilog", "sg13g2_stdcell.v"),
               os.path.join(CELLS, "verilog", "sg13g2_udp.v")]

TOOLS = ("iverilog", "vvp", "yosys")
TIMEOUT_S = 600

CHECKS = ("sequence", "final_code", "done_time", "restart_en", "restart_ready", "restart_ready_wait",
          "restart_ready_done")
DISTURBANCES = ("undisturbed", "en_fall", "ready_fall", "ready_fall_wait", "ready_fall_done")

SYNTHESIS = """\
read_slang {rtl} --top sar
synth -top sar -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
write_verilog -noattr -noexpr {netlist}
"""


class LogicError(RuntimeError):
    pass


# ---- transcripts

def count(text, name, marker):
    """The one "name = N" line of a transcript, N matching its marker lines."""
    lines = [line for line in text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise LogicError(f"{name}: {len(lines)} lines, expected one")
    match = re.match(rf"^\s*{name}\s*=\s*(\d+)\s*$", lines[0])
    if not match:
        raise LogicError(f"{name}: garbled line {lines[0]!r}")
    value = int(match.group(1))
    marked = sum(1 for line in text.splitlines() if line.startswith(marker))
    if marked != value:
        raise LogicError(f"{name} = {value} with {marked} {marker.strip()} lines")
    return value


def value(text, name, pattern):
    """The one "name = value" line of a transcript, its value matching pattern."""
    lines = [line for line in text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise LogicError(f"{name}: {len(lines)} lines, expected one")
    match = re.match(rf"^{name} = ({pattern})$", lines[0])
    if not match:
        raise LogicError(f"{name}: garbled line {lines[0]!r}")
    return float(match.group(1))


def search_figures(text):
    figures = {"failures": count(text, "failures", "FAILED ")}
    for check in CHECKS:
        figures[f"failures_{check}"] = count(text, f"failures_{check}", f"FAILED {check}: ")
    if sum(figures[f"failures_{check}"] for check in CHECKS) != figures["failures"]:
        raise LogicError(f"failures = {figures['failures']} is not the sum of its checks")

    figures["runs"] = value(text, "runs", r"\d+")
    for disturbance in DISTURBANCES:
        figures[f"runs_{disturbance}"] = value(text, f"runs_{disturbance}", r"\d+")
    if sum(figures[f"runs_{disturbance}"] for disturbance in DISTURBANCES) != figures["runs"]:
        raise LogicError(f"runs = {figures['runs']:.0f} is not the sum of its disturbances")
    if any(figures[f"runs_{disturbance}"] == 0 for disturbance in DISTURBANCES):
        raise LogicError("a disturbance was never run")

    for name in ("done_worst_ms", "restart_worst_ms"):
        figures[name] = value(text, name, r"\d+\.\d+")
    return figures


def unknown_outputs(text):
    return count(text, "unknown_outputs", "UNKNOWN ")


# ---- runs

def run(folder, name, command):
    """Run one tool in the folder, its output in NAME.log; a failure raises."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: no end after {TIMEOUT_S} s") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise LogicError(f"{name}: {command[0]} exited with {result.returncode}\n{tail}")
    return result.stdout


def synthesise(folder):
    netlist = os.path.join(folder, "sar_gates.v")
    script = os.path.join(folder, "synthesis.ys")
    with open(script, "w") as handle:
        handle.write(SYNTHESIS.format(rtl=RTL, liberty=LIBERTY, netlist=netlist))
    run(folder, "synthesis", ["yosys", "-q", "-s", script])
    with open(netlist) as handle:
        text = handle.read()
    kinds = set(re.findall(r"^\s*(\S+)\s+\S+\s*\($", text, re.M))
    if not kinds or any(not kind.startswith("sg13g2_") for kind in kinds):
        raise LogicError(f"{netlist}: cells outside the kit: {sorted(kinds)}")
    return netlist


def main():
    missing = [name for name in TOOLS if shutil.which(name) is None]
    missing += [path for path in [RTL, SEARCH_TB, RESET_TB, TABLE, LIBERTY] + CELL_MODELS
                if not os.path.exists(path)]
    if missing:
        raise LogicError("missing: " + ", ".join(missing))
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicError("SIGNOFF_DIR unset")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    # ---- search testbench on the RTL
    run(folder, "search_compile", ["iverilog", "-g2012", "-Wall", "-s", "search_tb", "-o", "search_tb.vvp",
                                   SEARCH_TB, RTL])
    search = search_figures(run(folder, "search", ["vvp", "-n", "search_tb.vvp", f"+table={TABLE}"]))

    # ---- reset test on the RTL and on the synthesised netlist
    run(folder, "reset_rtl_compile", ["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", "reset_rtl.vvp",
                                      RESET_TB, RTL])
    unknown_rtl = unknown_outputs(run(folder, "reset_rtl", ["vvp", "-n", "reset_rtl.vvp"]))

    # Icarus refuses the kit models' ifnone edge paths, and a zero-delay
    # run needs no timing checks, so their specify blocks are left out.
    netlist = synthesise(folder)
    run(folder, "reset_gates_compile", ["iverilog", "-g2012", "-gno-specify", "-s", "reset_tb",
                                        "-o", "reset_gates.vvp", RESET_TB, netlist] + CELL_MODELS)
    unknown_gates = unknown_outputs(run(folder, "reset_gates", ["vvp", "-n", "reset_gates.vvp"]))

    print(f"failures = {search['failures']}")
    for check in CHECKS:
        print(f"failures_{check} = {search[f'failures_{check}']}")
    print(f"unknown_outputs = {unknown_rtl + unknown_gates}")
    print(f"unknown_outputs_rtl = {unknown_rtl}")
    print(f"unknown_outputs_gates = {unknown_gates}")
    print(f"runs = {search['runs']:.0f}")
    for disturbance in DISTURBANCES:
        print(f"runs_{disturbance} = {search[f'runs_{disturbance}']:.0f}")
    print(f"done_worst_ms = {search['done_worst_ms']:.4f}")
    print(f"restart_worst_ms = {search['restart_worst_ms']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
