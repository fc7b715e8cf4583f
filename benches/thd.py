#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# thd.py              THD of the calibrated channel at 25.5 Hz
# ------------------------------------------------------------------------------

import math
import os
import sys

import common

SIGNAL_HZ = 25.5
PEAK_V = 5e-3
SETTLE_PERIODS = 1
PERIODS = 2
NOMINAL_HP_HZ = 8.0
# 196 points a period of the signal; the harmonics to the fifth are fitted
# on a uniform resampling of the record (measure.decay_fit). At 100 us the
# worst state at tt gave -68.45 dB against -68.43 dB here by the mean-only
# FFT, and at 50 us the worst at ss_cold gave -75.43 dB by the fit, as here.
MAX_STEP_S = 200e-6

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
END_STATES = ("inn_lo", "inn_hi")

# ---- nets whose swing is read, and the unit's output floor
SWING_NETS = {"y": common.Y_NODE, "lp": "xdut.lp", "out": "out"}
OUTPUT_FLOOR_V = 0.5


def thd_deck(env, code, inn, offset_v, name):
    # The sine starts at the phase where a first-order highpass at the nominal
    # corner is already in its steady state. The drawn section's corner is not
    # the nominal one, and what is left of its mode is fitted out beside the
    # harmonics (measure.decay_fit).
    phase_deg = -math.degrees(math.atan(NOMINAL_HP_HZ / SIGNAL_HZ))
    stop = (SETTLE_PERIODS + PERIODS) / SIGNAL_HZ
    return common.held_deck(
        env, code, f"* Logvane THD at {env['CORNER']}, code {code}, inn {inn:g} V, {offset_v * 1e3:g} mV DC",
        f"sin({inn + offset_v} {PEAK_V} {SIGNAL_HZ} 0 0 {phase_deg:.3f})",
        [f"tran 20u {stop} 0 {MAX_STEP_S}", "let vo = v(out) - v(inn)", f"wrdata {name}.txt vo",
         *common.held_levels("[0]"),
         *[f"let {net}_level = v({node}) - v({common.VSS_NODE})" for net, node in SWING_NETS.items()],
         *[f"meas tran {net}_{sense}_v {sense} {net}_level" for net in SWING_NETS for sense in ("min", "max")],
         # meas prints its time beside a min or max, which the figures' pattern refuses
         "print " + " ".join(f"{net}_{sense}_v" for net in SWING_NETS for sense in ("min", "max"))],
        gear=True, inn=inn)


def thd(env, code, inn, offset_v, name):
    """THD in dB, the highpass mode fitted out of it, and the DC levels and swing extremes, by figure name."""
    found = common.run_held(env, name, thd_deck(env, code, inn, offset_v, name))
    expected = ["hp_inn_uv", "y_inn_mv"] + [f"{net}_{sense}_v" for net in SWING_NETS for sense in ("min", "max")]
    missing = [key for key in expected if key not in found]
    if missing:
        raise common.BenchError(f"{name}: {', '.join(missing)} not printed")
    time, value = common.measure.read_columns(os.path.join(env["DIR"], f"{name}.txt"), 2)
    result = {key: found[key] for key in expected}
    fit = common.measure.decay_fit(time, value, SIGNAL_HZ, PERIODS)
    result["thd_db"] = common.measure.thd_from(fit.amplitudes)
    result["hp_mode_uv"] = 1e6 * fit.decay_v
    result["hp_mode_hz"] = 1 / (2 * math.pi * fit.tau_s)
    return result


def state_levels(state, result):
    """The state's DC levels and highpass mode, by figure name."""
    return {f"hp_inn_{state}_uv": result["hp_inn_uv"], f"y_inn_{state}_mv": result["y_inn_mv"],
            f"hp_mode_{state}_uv": result["hp_mode_uv"], f"hp_mode_{state}_hz": result["hp_mode_hz"]}


def floor_margin_mv(levels, floor_v=OUTPUT_FLOOR_V):
    """The lowest of levels against the floor, in mV; negative is under it."""
    values = list(levels)
    if not values or not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise common.BenchError(f"levels unreadable: {values}")
    return 1e3 * (min(values) - floor_v)


def all_states():
    env = common.environment()
    code, _ = common.calibrate(env)
    results = {state: thd(env, code, inn, offset_v, f"thd_{state}") for state, inn, offset_v in STATES}
    figures = {"thd_db": common.measure.worst([result["thd_db"] for result in results.values()], "max")}
    figures.update({f"thd_{state}_db": result["thd_db"] for state, result in results.items()})
    for state, result in results.items():
        figures.update(state_levels(state, result))
    figures["code"] = code
    common.print_figures(figures)
    return 0


def end_states():
    """The two ends of the inn range, with the lowest and highest levels."""
    env = common.environment()
    code, _ = common.calibrate(env)
    figures = {}
    for state, inn, offset_v in STATES:
        if state not in END_STATES:
            continue
        result = thd(env, code, inn, offset_v, f"thd_{state}")
        figures[f"thd_{state}_db"] = result["thd_db"]
        figures.update(state_levels(state, result))
        for net in SWING_NETS:
            figures[f"{net}_min_{state}_v"] = result[f"{net}_min_v"]
            figures[f"{net}_max_{state}_v"] = result[f"{net}_max_v"]
        figures[f"floor_margin_{state}_mv"] = floor_margin_mv(result[f"{net}_min_v"] for net in SWING_NETS)
    figures["code"] = code
    figures["reruns"] = len(common.RERUNS)
    common.print_figures(figures)
    return 0


MODES = {"all": all_states, "ends": end_states}


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "all"
    if len(sys.argv) > 2 or mode not in MODES:
        raise common.BenchError("usage: thd.py [" + "|".join(MODES) + "]")
    return MODES[mode]()


if __name__ == "__main__":
    common.guard("thd", main)
