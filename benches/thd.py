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
# 390 points a period of the signal; the harmonics to the fifth are read
# from a uniform resampling of the record (measure.harmonics)
MAX_STEP_S = 100e-6

# ---- DC states: name, inn, inp - inn
# The ends of the inn range carry the input offset that pushes y, lp and out
# towards the rail that inn sits nearest.
STATES = [
    ("0mv", common.INN, 0.0),
    ("5mv", common.INN, 5e-3),
    ("m5mv", common.INN, -5e-3),
    ("inn_lo", 0.5, -5e-3),
    ("inn_hi", 0.7, 5e-3),
]


def thd_deck(env, code, inn, offset_v, name):
    # The sine starts at the phase where a first-order highpass at the nominal
    # corner is already in its steady state, so the record needs little settling.
    phase_deg = -math.degrees(math.atan(NOMINAL_HP_HZ / SIGNAL_HZ))
    stop = (SETTLE_PERIODS + PERIODS) / SIGNAL_HZ
    return common.held_deck(
        env, code, f"* Logvane THD at {env['CORNER']}, code {code}, inn {inn:g} V, {offset_v * 1e3:g} mV DC",
        f"sin({inn + offset_v} {PEAK_V} {SIGNAL_HZ} 0 0 {phase_deg:.3f})",
        [f"tran 20u {stop} 0 {MAX_STEP_S}", "let vo = v(out) - v(inn)", f"wrdata {name}.txt vo"],
        gear=True, inn=inn)


def thd(env, code, inn, offset_v, name):
    common.run(env, name, thd_deck(env, code, inn, offset_v, name))
    time, value = common.measure.read_columns(os.path.join(env["DIR"], f"{name}.txt"), 2)
    return common.measure.thd_db(time, value, SIGNAL_HZ, PERIODS)


def main():
    env = common.environment()
    code, _ = common.calibrate(env)
    results = {}
    for state, inn, offset_v in STATES:
        results[f"thd_{state}_db"] = thd(env, code, inn, offset_v, f"thd_{state}")
    figures = {"thd_db": common.measure.worst(results.values(), "max")}
    figures.update(results)
    figures["code"] = code
    common.print_figures(figures)
    return 0


if __name__ == "__main__":
    common.guard("thd", main)
