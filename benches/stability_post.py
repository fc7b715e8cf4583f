#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stability_post.py   Phase margins from the stability bench's loop gains
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402


def margin(folder, name):
    freq, real, imag = measure.read_columns(os.path.join(folder, name), 3)
    return measure.phase_margin(freq, real, imag)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stability_post: SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        figures = {
            "pm_highpass_deg": margin(folder, "loop_highpass.txt"),
            "pm_lossy_deg": measure.worst([margin(folder, "loop_lossy_code0.txt"),
                                           margin(folder, "loop_lossy_code63.txt")], "min"),
            "pm_lossless_deg": measure.worst([margin(folder, "loop_lossless_code0.txt"),
                                              margin(folder, "loop_lossless_code63.txt")], "min"),
        }
    except measure.MeasureError as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
