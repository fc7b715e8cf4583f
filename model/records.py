#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py          Long model records from one corner's parameters
# ------------------------------------------------------------------------------

import argparse
import copy
import math
import os
import sys

import numpy as np

import channel

DC_STATES_V = (0.0, 5e-3, -5e-3)
AMPLITUDES_V = tuple(np.geomspace(0.5e-3, 100e-3, 29))
SPREAD = tuple(np.round(np.arange(0.60, 1.601, 0.05), 2))
SPECTRUM_AMPLITUDE_V = 5e-3
SPECTRUM_PERIODS = 64
DENSITY_HZ = (1.0, 10e3)


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def linearity(parameters, folder):
    """THD against amplitude in each DC state of the input."""
    rows, summary = [], {}
    for offset in DC_STATES_V:
        out = channel.records(parameters, AMPLITUDES_V, offset)
        thd = [channel.thd_db(record, channel.RECORD_PERIODS) for record in out]
        rows += [(1e3 * offset, 1e3 * amplitude, value) for amplitude, value in zip(AMPLITUDES_V, thd)]
        summary[offset] = channel.level_at(AMPLITUDES_V, thd, channel.THD_LIMIT_DB)
    write_table(os.path.join(folder, "thd_against_amplitude.txt"), ["dc_mv", "peak_mv", "thd_db"], rows)
    return {f"a_thd40_{round(1e3 * offset):+d}mv_mv": 1e3 * value for offset, value in summary.items()}


def spectra(parameters, folder):
    """A long record at 5 mV with its harmonics, and the output noise density by group."""
    out = channel.records(parameters, [SPECTRUM_AMPLITUDE_V], periods=SPECTRUM_PERIODS)[0]
    spectrum = np.abs(np.fft.rfft(out - out.mean())) * 2 / len(out)
    freq = np.arange(len(spectrum)) * channel.SIGNAL_HZ / SPECTRUM_PERIODS
    write_table(os.path.join(folder, "spectrum_5mv.txt"), ["freq_hz", "amplitude_v"], zip(freq, spectrum))

    freq = np.geomspace(*DENSITY_HZ, 161)
    transfer = np.abs(channel.transimpedance(parameters, freq)) ** 2
    sources = channel.noise_sources(parameters, freq)
    columns = {name: np.sqrt(transfer[:, node] * density) for name, (node, density) in sources.items()}
    total = np.sqrt(sum(value ** 2 for value in columns.values()))
    write_table(os.path.join(folder, "noise_density.txt"), ["freq_hz", "total_v_rthz", *columns],
                zip(freq, total, *columns.values()))
    return {"thd_long_5mv_db": channel.thd_db(out, SPECTRUM_PERIODS)}


def spread(parameters, folder):
    """Calibrated code and corner with every unit's g scaled, as a Gm spread the search must absorb."""
    rows, codes = [], []
    for factor in SPREAD:
        scaled = copy.deepcopy(parameters)
        scaled["dac"]["g_s"] = [factor * g for g in parameters["dac"]["g_s"]]
        result = channel.calibrate(scaled)
        fit = result["fit"]
        corner = code_corner(parameters, channel.dac_g(fit, result["code"]))
        rows.append((float(factor), result["code"], corner))
        codes.append(result["code"])
    write_table(os.path.join(folder, "calibration_spread.txt"), ["g_factor", "code", "f_lp_hz"], rows)
    inside = [corner for factor, code, corner in rows if 0 < code < 63]
    return {"spread_f_lp_min_hz": min(inside), "spread_f_lp_max_hz": max(inside)}


def code_corner(parameters, g):
    return channel.reading(lambda f: channel.channel_gain(channel.at_g(parameters, g), f))["f_lp_hz"]


def by_code(parameters, folder, codes):
    """The channel's lowpass corner at given codes, g from the DAC fit."""
    fit = channel.dac_fit(parameters["dac"]["codes"], parameters["dac"]["g_s"])
    scale = parameters["units"]["integrator"]["g_s"] / channel.dac_g(fit, channel.calibrate(parameters)["code"])
    rows = [(code, code_corner(parameters, scale * channel.dac_g(fit, code))) for code in codes]
    write_table(os.path.join(folder, "corner_by_code.txt"), ["code", "f_lp_hz"], rows)
    return {"by_code_f_lp_min_hz": min(row[1] for row in rows), "by_code_f_lp_max_hz": max(row[1] for row in rows)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the channel model from one parameter file.")
    parser.add_argument("parameters", help="model_parameters.json written by the model bench")
    parser.add_argument("--out", required=True, help="folder for the records")
    parser.add_argument("--codes", type=int, nargs="+", default=list(range(64)),
                        help="codes for the corner table, for example those of the mismatch samples")
    args = parser.parse_args(argv)
    try:
        parameters = channel.load_parameters(args.parameters)
        if any(not 0 <= code < 64 for code in args.codes):
            raise channel.ModelError("codes run from 0 to 63")
        os.makedirs(args.out, exist_ok=True)
        figures = {"code": channel.calibrate(parameters)["code"]}
        for step in (linearity, spectra, spread):
            figures.update(step(parameters, args.out))
        figures.update(by_code(parameters, args.out, args.codes))
    except (channel.ModelError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(args.out, "summary.txt"), "w") as handle:
        handle.write(f"# model records of {args.parameters}\n")
        for name, value in figures.items():
            line = f"{name} = {value:.6g}"
            handle.write(line + "\n")
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
