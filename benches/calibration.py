#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibration.py      Calibration time over enable and supply sequences
# ------------------------------------------------------------------------------


import common

RAMP_START = 100e-6
RAMP_S = 100e-6
PULSE_AT = 1.5e-3
PULSE_S = 40e-6

# en's edge time at each power-down after done, all in one transient
DUTY_EDGES = {"duty_20ns": 20e-9, "duty_20us": 20e-6}

# room for three searches of the calibration_time row's 5 ms and the power-downs
DONE_LIMIT_S = 5e-3
DUTY_STOP_S = (common.EN_AT + (len(DUTY_EDGES) + 1) * DONE_LIMIT_S
               + sum(common.EN_HOLD_S + common.EN_OFF_S + 2 * edge for edge in DUTY_EDGES.values()))


def scenarios(env):
    vdd, dvdd = env["VDD"], env["DVDD"]
    up = common.ramp
    return {
        # supplies up, en rises
        "settled": {},
        # dvdd and en up, avdd ramps under en
        "avdd_last": dict(avdd=up(RAMP_START, vdd, RAMP_S), en=up(common.EN_AT, dvdd),
                          start_s=RAMP_START),
        # avdd up, dvdd ramps and en rises with it
        "dvdd_last": dict(avdd=up(0, vdd, common.SUPPLY_RISE), dvdd=up(RAMP_START, dvdd, RAMP_S),
                          en=up(RAMP_START, dvdd, RAMP_S),
                          start_s=RAMP_START),
        # en falls for 40 us during the search; the search restarts
        "en_pulse": dict(en=(f"pwl(0 0 {common.EN_AT} 0 {common.EN_AT + 10e-9} {dvdd} "
                             f"{PULSE_AT} {dvdd} {PULSE_AT + 10e-9} 0 "
                             f"{PULSE_AT + PULSE_S} 0 {PULSE_AT + PULSE_S + 10e-9} {dvdd})"),
                         start_s=PULSE_AT + PULSE_S, stop_s=PULSE_AT + 6e-3),
    }


def main():
    env = common.environment()
    times, codes = {}, {}
    for name, scenario in scenarios(env).items():
        codes[name], times[name] = common.calibrate(env, f"calibration_{name}", **scenario)
    spread = max(codes.values()) - min(codes.values())

    # supplies up and en rises, then en falls 20 us after each done and rises 1 ms later
    cycles = common.calibrate_again(env, "calibration_duty", DUTY_EDGES, stop_s=DUTY_STOP_S)
    for name, (code, time) in zip(["duty_first", *DUTY_EDGES], cycles):
        codes[name], times[name] = code, time

    figures = {"t_done_ms": common.measure.worst(times.values(), "max")}
    figures["code"] = codes["settled"]
    figures["code_spread"] = spread
    figures["duty_code_change"] = common.measure.worst(
        [abs(codes[name] - codes["duty_first"]) for name in DUTY_EDGES], "max")
    figures["reruns"] = len(common.RERUNS)
    for name in times:
        figures[f"t_done_{name}_ms"] = times[name]
        figures[f"code_{name}"] = codes[name]
    common.print_figures(figures)
    return 0


if __name__ == "__main__":
    common.guard("calibration", main)
