#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# thd.py              THD of the calibrated channel at 25.5 Hz
# ------------------------------------------------------------------------------

import math
import os

import common

SIGNAL_HZ = 25.5
PEAK_V = 5e-3
SETTLE_PERIODS = 1
PERIODS = 2
NOMINAL_HP_HZ = 8.0


def thd_deck(env, code, offset_v, name):
    # The sine starts at the phase where a first-order highpass at the nominal
    # corner is already in its steady state, so the record needs little settling.
    phase_deg = -math.degrees(math.atan(NOMINAL_HP_HZ / SIGNAL_HZ))
    stop = (SETTLE_PERIODS + PERIODS) / SIGNAL_HZ
    return common.held_deck(
        env, code, f"* Logvane THD at {env['CORNER']}, code {code}, {offset_v * 1e3:g} mV DC",
        f"sin({common.INN + offset_v} {PEAK_V} {SIGNAL_HZ} 0 0 {phase_deg:.3f})",
        [f"tran 20u {stop} 0 50u", "let vo = v(out) - v(inn)", f"wrdata {name}.txt vo"],
        gear=True)


def thd(env, code, offset_v, name):
    common.run(env, name, thd_deck(env, code, offset_v, name))
    time, value = common.measure.read_columns(os.path.join(env["DIR"], f"{name}.txt"), 2)
    return common.measure.thd_db(time, value, SIGNAL_HZ, PERIODS)


def main():
    env = common.environment()
    code, _ = common.calibrate(env)
    centred = thd(env, code, 0.0, "thd_0mv")
    offset = thd(env, code, 5e-3, "thd_5mv")
    common.print_figures({
        "thd_db": common.measure.worst([centred, offset], "max"),
        "thd_0mv_db": centred,
        "thd_5mv_db": offset,
        "code": code,
    })
    return 0


if __name__ == "__main__":
    common.guard("thd", main)
