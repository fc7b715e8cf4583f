#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# shifter.py          Level shifter bench at the corner's dvdd
# ------------------------------------------------------------------------------

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import common  # noqa: E402

BENCH = os.path.join(common.ROOT, "benches", "level_shift.sp")
OWN_SUPPLY = re.compile(r"^\s*\.param\s+dvdd\s*=", re.I)


def deck(env, text):
    """level_shift.sp under the corner's header, without its own dvdd.

    The bench sets .param dvdd = 1.2, and a later .param wins in ngspice, so
    the corner's dvdd would never reach it.
    """
    lines = text.replace("$PDK_ROOT/ihp-sg13g2", common.KIT).splitlines()
    kept = [line for line in lines[1:] if not OWN_SUPPLY.match(line)]
    if len(kept) != len(lines) - 2:
        raise common.BenchError(f"{BENCH}: expected one .param dvdd line")
    return [lines[0], f".include {env['HEADER']}", f".include {env['NETLIST']}"] + kept


def main():
    env = common.environment()
    with open(BENCH) as handle:
        text = handle.read()
    found = common.run(env, "level_shift", deck(env, text))
    names = [name for line in text.splitlines() if line.startswith("print ")
             for name in line.split()[1:]]
    missing = [name for name in names if name not in found]
    if not names or missing:
        raise common.BenchError("level_shift figures not printed: " + " ".join(missing or ["all"]))
    common.print_figures({"dvdd_v": env["DVDD"], **{name: found[name] for name in names}})
    return 0


if __name__ == "__main__":
    common.guard("shifter", main)
