#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# response.py         Calibrated lowpass, highpass and midband gain
# ------------------------------------------------------------------------------

import os

import common

UNCALIBRATED_CODE = 32


def ac_deck(env, code, name):
    return common.held_deck(
        env, code, f"* Logvane response at {env['CORNER']}, code {code}",
        f"dc {common.INN} ac 1",
        ["ac dec 40 0.5 20k", "let gain = v(out) - v(inn)", f"wrdata {name}.txt gain",
         "setplot op1", "let out_offset_mv = 1e3 * (v(out) - v(inn))", "print out_offset_mv",
         *common.held_levels()],
        keep_op=True)


def response(env, code, name):
    found = common.run_held(env, name, ac_deck(env, code, name))
    missing = [key for key in ("out_offset_mv", "hp_inn_uv", "y_inn_mv") if key not in found]
    if missing:
        raise common.BenchError(f"{name}: {', '.join(missing)} not printed")
    path = os.path.join(env["DIR"], f"{name}.txt")
    freq, real, imag = common.measure.read_columns(path, 3)
    gain = common.measure.np.hypot(real, imag)
    return {
        "f_lp_hz": common.measure.corner_3db(freq, gain, 100.0, "high"),
        "f_hp_hz": common.measure.corner_3db(freq, gain, 100.0, "low"),
        "gain_db": common.measure.gain_at(freq, gain, 100.0),
        "out_offset_mv": found["out_offset_mv"],
        "hp_inn_uv": found["hp_inn_uv"],
        "y_inn_mv": found["y_inn_mv"],
    }


def mismatch_sample(env):
    """True where signoff's header loads the kit's mismatch models."""
    with open(env["HEADER"]) as handle:
        return "_mismatch" in handle.read()


def main():
    env = common.environment()
    code, t_done_ms = common.calibrate(env)
    calibrated = response(env, code, "ac_calibrated")
    figures = {
        "f_lp_hz": calibrated["f_lp_hz"],
        "f_hp_hz": calibrated["f_hp_hz"],
        "gain_db": calibrated["gain_db"],
        "out_offset_mv": calibrated["out_offset_mv"],
        "hp_inn_uv": calibrated["hp_inn_uv"],
        "y_inn_mv": calibrated["y_inn_mv"],
        "code": code,
        "t_done_ms": t_done_ms,
    }

    # The uncalibrated spread is that of the corners, so a mismatch sample
    # skips it to save an AC run.
    if not mismatch_sample(env):
        figures["f_lp_uncal_hz"] = response(env, UNCALIBRATED_CODE, "ac_code32")["f_lp_hz"]
    figures["reruns"] = len(common.RERUNS)
    common.print_figures(figures)
    return 0


if __name__ == "__main__":
    common.guard("response", main)
