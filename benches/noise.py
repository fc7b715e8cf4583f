#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py            Output noise of the calibrated channel by .noise
# ------------------------------------------------------------------------------
# ngspice has no periodic noise analysis, so this is the noise of the channel
# held in its state after done, an estimate for the clocked circuit.

import os

import common


def noise_deck(env, code):
    return common.held_deck(
        env, code, f"* Logvane output noise at {env['CORNER']}, code {code}",
        f"dc {common.INN} ac 1",
        ["op", *common.held_levels(), "noise v(out, inn) vinp dec 40 4 2k", "setplot noise1",
         "wrdata noise.txt onoise_spectrum"])


def main():
    env = common.environment()
    code, _ = common.calibrate(env)
    found = common.run_held(env, "noise", noise_deck(env, code))
    missing = [key for key in ("hp_inn_uv", "y_inn_mv") if key not in found]
    if missing:
        raise common.BenchError(f"noise: {', '.join(missing)} not printed")
    freq, density = common.measure.read_columns(os.path.join(env["DIR"], "noise.txt"), 2)
    rms = common.measure.integrated_noise(freq, density, 8.0, 1000.0)
    common.print_figures({"vout_uv": 1e6 * rms, "hp_inn_uv": found["hp_inn_uv"], "y_inn_mv": found["y_inn_mv"],
                          "code": code, "reruns": len(common.RERUNS)})
    return 0


if __name__ == "__main__":
    common.guard("noise", main)
