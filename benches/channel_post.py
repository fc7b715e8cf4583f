#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel_post.py     25.5 Hz gain and settling of the channel bench's record
# ------------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

SIGNAL_HZ = 25.5
PERIODS = 2
SETTLE_TOLERANCE = 0.01


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel_post: SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        time, output, _, source = measure.read_columns(os.path.join(folder, "channel.txt"), 4)
        out_fundamental = measure.harmonics(time, output, SIGNAL_HZ, PERIODS, 1)[0]
        in_fundamental = measure.harmonics(time, source, SIGNAL_HZ, PERIODS, 1)[0]

        # the highpass is released at done, which the deck's measure printed
        done_s, = measure.figures_in(os.path.join(folder, "run.log"), ["t_done_s"])
        settle_s = measure.settling_time(time, output, SIGNAL_HZ, done_s, SETTLE_TOLERANCE, PERIODS)
    except measure.MeasureError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {20 * math.log10(out_fundamental / in_fundamental):.6g}")
    print(f"vin_fundamental_mv = {1e3 * in_fundamental:.6g}")
    print(f"t_settle_ms = {1e3 * settle_s:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
