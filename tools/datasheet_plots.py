#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py  Datasheet curves from a sign-off run's folders
# ------------------------------------------------------------------------------
"""Plot the response, calibration and noise curves of one signoff run."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CLOCK_PERIOD_S = 1 / 32768.0
EN_AT_S = 50e-6


def finish(figure, axis, title, out, legend):
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc=legend, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def response(run, title, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner in CORNERS:
        freq, real, imag = measure.read_columns(os.path.join(run, "response", corner, "ac_calibrated.txt"), 3)
        axis.semilogx(freq, 20 * np.log10(np.hypot(real, imag)), label=corner, linewidth=0.9)
    axis.axvspan(900, 1100, color="0.85", label="lowpass limits")
    axis.axvspan(5.6, 10.4, color="0.92", label="highpass limits")
    axis.set_xlim(0.5, 20e3)
    axis.set_ylim(-30, 15)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out - inn over inp - inn (dB)")
    finish(figure, axis, title, out, "lower center")


def calibration(run, title, out):
    time, vrep, _, vcal, _, inn, _, strobe, _, done = measure.read_columns(
        os.path.join(run, "calibration", "tt", "calibration_settled_wave.txt"), 10)
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.plot((time - EN_AT_S) * 1e3, (vrep - inn) * 1e3, label="vrep - inn", linewidth=0.8)
    axis.plot((time - EN_AT_S) * 1e3, (vcal - inn) * 1e3, label="vcal - inn", linewidth=0.8)
    axis.plot((time - EN_AT_S) * 1e3, strobe * 100, label="strobe (x 100)", linewidth=0.6)
    axis.plot((time - EN_AT_S) * 1e3, done * 200, label="done (x 200)", linewidth=0.8)
    axis.set_xlim(0, (time[-1] - EN_AT_S) * 1e3)
    axis.set_xlabel("time from enable (ms)")
    axis.set_ylabel("mV")
    finish(figure, axis, title, out, "upper left")


def noise(run, title, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner in CORNERS:
        freq, density = measure.read_columns(os.path.join(run, "noise", corner, "noise.txt"), 2)
        axis.loglog(freq, density * 1e9, label=corner, linewidth=0.9)
    axis.axvspan(8, 1000, color="0.92", label="integrated band")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    finish(figure, axis, title, out, "lower left")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the spec folder of a signoff run, such as build/signoff/logvane/spec")
    parser.add_argument("--label", required=True, help="the run's name for the titles, such as 'CI run of abc1234'")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    kind = "extracted section and unit, the rest schematic"
    plots = [
        (response, "response_corners.png", f"Calibrated response, {args.label}, {kind}"),
        (calibration, "calibration_tt.png", f"Calibration at tt, supplies settled, {args.label}, loop of the search"),
        (noise, "noise_density.png", f"Output noise density after done, .noise, {args.label}, {kind}"),
    ]
    try:
        for plot, name, title in plots:
            plot(args.run, title, os.path.join(args.out, name))
            print(f"wrote {os.path.join(args.out, name)}")
    except measure.MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
