#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py            Output noise of the calibrated channel by .noise
# ------------------------------------------------------------------------------
# ngspice has no periodic noise analysis, so this is the noise of the channel
# held in its state after done, an estimate for the clocked circuit.

import os
import sys

import common


def noise_deck(env, code):
    lines = [f"* Logvane output noise at {env['CORNER']}, code {code}"]
    lines += common.includes(env, ["lossy_integrator", "lossless_integrator", "channel"])
    lines += common.supplies(env) + common.held_channel(env, code) + [
        f".include {common.settled_state(env, code)}",
        f"vinp inp_src 0 dc {common.INN} ac 1",
        "rinp inp_src inp 1k",
        ".options reltol=1e-3 abstol=1e-9 vntol=1e-4 rshunt=1e12",
        ".control",
        "op",
        "noise v(out, inn) vinp dec 40 4 2k",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    return lines


def main():
    env = common.environment()
    code, _ = common.calibrate(env)
    common.run(env, "noise", noise_deck(env, code))
    freq, density = common.measure.read_columns(os.path.join(env["DIR"], "noise.txt"), 2)
    rms = common.measure.integrated_noise(freq, density, 8.0, 1000.0)
    common.print_figures({"vout_uv": 1e6 * rms, "code": code})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (common.BenchError, common.measure.MeasureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
