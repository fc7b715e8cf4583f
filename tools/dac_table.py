#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dac_table.py        Unit g against DAC code for the search's testbench
# ------------------------------------------------------------------------------
# Runs the dac bench by signoff sim at tt, ss_cold and ff_hot, then runs each
# corner's assembled deck again in a copy that also echoes the 64 values of
# g. The copy must reprint the sign-off run's figures exactly, so the table
# comes from the same circuit and corner.

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = "signoff/logvane.toml"
BENCH = "dac"
CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = 64
CHECKED = ("g_ratio_code0", "g_ratio_code63", "max_step_pct", "min_step_pct", "g_code32_ns")

ECHO_G = """
* ---- every code's g, for tools/dac_table.py
let code = 0
while code < 64
  let value = g[code]
  echo "g_code $&code $&value"
  let code = code + 1
end
"""


class TableError(RuntimeError):
    pass


# ---- figures and g values from a log

def figures(text, names):
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(matches) != 1:
            raise TableError(f"{name}: printed {len(matches)} times")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise TableError(f"{name}: {matches[0]!r} is not a number") from None
    return found


def g_values(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "g_code":
            continue
        if len(fields) != 3:
            raise TableError(f"garbled line {line!r}")
        try:
            code, value = int(float(fields[1])), float(fields[2])
        except ValueError:
            raise TableError(f"garbled line {line!r}") from None
        if code in values or not 0 <= code < CODES:
            raise TableError(f"code {code} repeated or out of range")
        if not value > 0:
            raise TableError(f"code {code}: g of {value}")
        values[code] = value
    if len(values) != CODES:
        raise TableError(f"{len(values)} of {CODES} codes printed")
    return [values[code] for code in range(CODES)]


# ---- runs

def run_signoff(out):
    command = ["signoff", "sim", "-j", "2", CONFIG, BENCH, "--corner", ",".join(CORNERS), "--out", out]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise TableError(f"signoff sim exited with {result.returncode}")


def rerun_corner(out, corner):
    """Run the corner's deck with the echo lines added; return (g list, level)."""
    source = os.path.join(out, "spec", BENCH, corner)
    deck = os.path.join(source, "run.sp")
    if not os.path.exists(deck):
        raise TableError(f"{deck} missing")
    with open(os.path.join(source, "run.log")) as handle:
        reference = figures(handle.read(), CHECKED)

    folder = os.path.join(out, "g", corner)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(source, "cells.spice"), folder)
    with open(deck) as handle:
        text = handle.read()
    if text.count("\n.endc") != 1:
        raise TableError(f"{deck}: no single .endc")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text.replace("\n.endc", ECHO_G + ".endc"))

    # signoff's own .spiceinit (one thread, the kit's OSDI models)
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(os.path.join(out, "spice")))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=1800)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"ngspice exited with {result.returncode} in {folder}")

    again = figures(result.stdout, CHECKED)
    for name in CHECKED:
        if again[name] != reference[name]:
            raise TableError(f"{corner}: {name} = {again[name]} against {reference[name]} in the sign-off run")
    values = g_values(result.stdout)
    ratio0, ratio63 = values[0] / values[32], values[63] / values[32]
    if abs(ratio0 - reference["g_ratio_code0"]) > 1e-5 or abs(ratio63 - reference["g_ratio_code63"]) > 1e-5:
        raise TableError(f"{corner}: echoed g gives ratios {ratio0:.6f} and {ratio63:.6f}")
    return values, level(os.path.join(source, "cells.spice"))


def level(cells):
    """Whether the unit in the run came from its layout or its schematic."""
    with open(cells) as handle:
        text = handle.read().lower()
    match = re.search(r"^\.subckt ota\b.*?^\.ends", text, re.M | re.S)
    if not match:
        raise TableError(f"{cells}: no ota subcircuit")
    return "extracted" if re.search(r"^c\S*\s", match.group(0), re.M) else "schematic"


# ---- table

def write_table(path, out, corner_values, levels):
    unit = sorted(set(levels.values()))
    with open(path, "w") as handle:
        handle.write(f"# generated by tools/dac_table.py from signoff sim {CONFIG} {BENCH} --corner "
                     f"{','.join(CORNERS)} ({os.path.relpath(out, ROOT)}), DAC and bias schematic, "
                     f"ota {' and '.join(unit)}\n")
        handle.write("# code  " + "  ".join(f"{corner + '_g_ns':>12}" for corner in CORNERS) + "\n")
        for code in range(CODES):
            row = "  ".join(f"{1e9 * corner_values[corner][code]:12.6g}" for corner in CORNERS)
            handle.write(f"{code:6d}  {row}\n")


def main():
    parser = argparse.ArgumentParser(description="Unit g against DAC code for the search's testbench")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "dac_table"))
    parser.add_argument("--table", default=os.path.join(ROOT, "tests", "cases", "dac_g_table.txt"))
    parser.add_argument("--reuse", action="store_true", help="take the signoff sim run already in --out")
    args = parser.parse_args()
    out = os.path.abspath(args.out)

    try:
        if not args.reuse:
            run_signoff(out)
        corner_values, levels = {}, {}
        for corner in CORNERS:
            corner_values[corner], levels[corner] = rerun_corner(out, corner)
        write_table(args.table, out, corner_values, levels)
    except (TableError, OSError, subprocess.SubprocessError) as error:
        print(f"dac_table: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
