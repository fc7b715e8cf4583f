#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# review_table.py     Figures of a review run's samples as an RST list table
# ------------------------------------------------------------------------------
# Reads the command.log of every CORNER_sample_N folder of one bench of a
# signoff sim run (build/review/NAME/spec/BENCH) and prints one row per
# sample, in corner order as given and seed order, with "none" where a
# sample printed no figure (its simulation stopped or was not run). With
# --crossings it reads one CORNER folder for each corner given instead (the
# crossings runs, build/crossings/BENCH/spec/BENCH), and with --log another
# log than command.log, such as an ngspice bench's run.log. The tables of the
# review-run and crossings records are written by this script.

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


class TableError(RuntimeError):
    pass


def figures(path, names):
    """The figures of names that one log prints; a garbled value is an error."""
    try:
        return measure.figures_found(path, names)
    except measure.MeasureError as error:
        raise TableError(str(error)) from None


def samples(folder, corners, names, log_name="command.log"):
    """(corner, seed, figures or None) for each sample folder, ordered by corner, then seed."""
    if not os.path.isdir(folder):
        raise TableError(f"{folder}: no such run folder")
    rows = []
    for name in os.listdir(folder):
        match = SAMPLE.match(name)
        if not match or match.group(1) not in corners:
            continue
        log = os.path.join(folder, name, log_name)
        rows.append((match.group(1), int(match.group(2)), figures(log, names) if os.path.exists(log) else None))
    if not rows:
        raise TableError(f"{folder}: no sample folders for {', '.join(corners)}")
    rows.sort(key=lambda row: (corners.index(row[0]), row[1]))
    return rows


def crossings(folder, corners, names, log_name="command.log"):
    """(corner, None, figures or None) for each corner's folder, in the order given."""
    if not os.path.isdir(folder):
        raise TableError(f"{folder}: no such run folder")
    rows = []
    for corner in corners:
        log = os.path.join(folder, corner, log_name)
        if not os.path.isdir(os.path.join(folder, corner)):
            raise TableError(f"{folder}: no folder for {corner}")
        rows.append((corner, None, figures(log, names) if os.path.exists(log) else None))
    return rows


def table(rows, columns):
    """RST list-table lines; columns are (figure, heading, format, unit)."""
    seeded = any(seed is not None for _, seed, _ in rows)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - corner", "     - seed"] if seeded else ["   * - crossing"]
    lines += [f"     - {heading}" for _, heading, _, _ in columns]
    for corner, seed, found in rows:
        lines += [f"   * - {corner}"] + ([f"     - {seed}"] if seeded else [])
        for figure, _, form, unit in columns:
            if found is None or figure not in found:
                lines.append("     - none")
            else:
                lines.append(f"     - {found[figure]:{form}}{(' ' + unit) if unit else ''}")
    return lines


def summary(rows, columns):
    """Per corner for samples, or over every crossing: rows with every figure,
    and each figure's lowest and highest."""
    if all(seed is None for _, seed, _ in rows):
        groups = {"crossings": rows}
    else:
        groups = {corner: [row for row in rows if row[0] == corner] for corner in dict.fromkeys(r[0] for r in rows)}
    lines = []
    for label, mine in groups.items():
        full = [row for row in mine if row[2] and all(col[0] in row[2] for col in columns)]
        text = f"{label}: {len(full)} of {len(mine)} with every figure"
        for figure, _, form, unit in columns:
            values = [row[2][figure] for row in full]
            if values:
                text += f"; {figure} {min(values):{form}} to {max(values):{form}}{(' ' + unit) if unit else ''}"
        lines.append(text)
    return lines


def parse_column(text):
    parts = text.split(":")
    if len(parts) != 4 or not parts[0]:
        raise TableError(f"column {text!r} is not FIGURE:HEADING:FORMAT:UNIT")
    return tuple(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a bench's folder of a signoff sim run")
    parser.add_argument("--corners", required=True, help="corners in table order, with commas")
    parser.add_argument("--crossings", action="store_true", help="one CORNER folder a corner, no samples")
    parser.add_argument("--log", default="command.log", help="the log read in each folder (run.log for an ngspice bench)")
    parser.add_argument("--column", action="append", required=True,
                        help="FIGURE:HEADING:FORMAT:UNIT, for instance f_lp_hz:lowpass corner:.1f:Hz")
    args = parser.parse_args(argv)
    try:
        columns = [parse_column(text) for text in args.column]
        corners = args.corners.split(",")
        names = [column[0] for column in columns]
        if args.crossings:
            rows = crossings(args.folder, corners, names, args.log)
        else:
            rows = samples(args.folder, corners, names, args.log)
        print("\n".join(table(rows, columns)))
        print()
        print("\n".join(".. " + line for line in summary(rows, columns)))
    except TableError as error:
        print(f"review_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
