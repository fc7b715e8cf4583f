#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel_plot.py     Channel at typical from the mill model, plotted
# ------------------------------------------------------------------------------
"""Run the channel bench at tt through signoff and plot its record."""

import argparse
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

RUN = os.path.join("build", "signoff", "logvane.sim.channel", "spec", "channel", "tt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/channel_tt.png")
    parser.add_argument("--no-run", action="store_true", help="plot the last run's record")
    parser.add_argument("--record", default=os.path.join(RUN, "channel.txt"),
                        help="the channel bench's wrdata record")
    args = parser.parse_args(argv)

    if not args.no_run:
        command = ["signoff", "sim", "signoff/logvane.toml", "channel", "--corner", "tt", "--samples", "0"]
        if subprocess.run(command).returncode != 0:
            return 1
    try:
        time, output, _, source = measure.read_columns(args.record, 4)
    except measure.MeasureError as error:
        print(f"channel_plot: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(time * 1e3, source * 1e3, label="inp - inn (mill model)", linewidth=0.8)
    axis.plot(time * 1e3, output * 1e3, label="out - inn", linewidth=0.8)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("mV")
    axis.set_title("Logvane channel at tt, extracted section and unit, calibrating from enable at 50 us")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
