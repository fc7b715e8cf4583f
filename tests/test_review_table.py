# ------------------------------------------------------------------------------
# test_review_table.py  Tests of the review runs' table writer
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import review_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
COLUMNS = [("code", "code", ".0f", ""), ("f_lp_hz", "lowpass corner", ".1f", "Hz")]
NAMES = [column[0] for column in COLUMNS]


def test_rows_in_corner_then_numeric_seed_order():
    rows = review_table.samples(os.path.join(CASES, "review_run"), ["ss_cold", "ff_hot"], NAMES)
    assert [(corner, seed) for corner, seed, _ in rows] == [
        ("ss_cold", 1), ("ss_cold", 2), ("ss_cold", 10), ("ff_hot", 1), ("ff_hot", 3)]
    rows = review_table.samples(os.path.join(CASES, "review_run"), ["ff_hot", "ss_cold"], NAMES)
    assert rows[0][:2] == ("ff_hot", 1) and rows[-1][:2] == ("ss_cold", 10)


def test_table_cells_and_a_sample_without_figures():
    rows = review_table.samples(os.path.join(CASES, "review_run"), ["ss_cold", "ff_hot"], NAMES)
    lines = review_table.table(rows, COLUMNS)
    text = "\n".join(lines)
    assert "     - 1016.9 Hz" in text and "     - 976.3 Hz" in text
    # seed 3 at ff_hot printed nothing, so both its cells say so
    last = lines[-4:]
    assert last == ["   * - ff_hot", "     - 3", "     - none", "     - none"]


def test_summary_takes_lowest_and_highest_in_either_order():
    rows = review_table.samples(os.path.join(CASES, "review_run"), ["ss_cold", "ff_hot"], NAMES)
    lines = review_table.summary(rows, COLUMNS)
    assert lines[0] == ("ss_cold: 3 of 3 with every figure; code 40 to 48; "
                        "f_lp_hz 976.3 to 1016.9 Hz")
    assert lines[1].startswith("ff_hot: 1 of 2 with")
    swapped = [rows[2], rows[1], rows[0]]
    assert review_table.summary(swapped, COLUMNS)[0] == lines[0]


def test_garbled_figure_fails():
    with pytest.raises(review_table.TableError):
        review_table.samples(os.path.join(CASES, "review_garbled"), ["tt"], NAMES)


def test_missing_folder_or_no_samples_fails():
    with pytest.raises(review_table.TableError):
        review_table.samples(os.path.join(CASES, "no_such_run"), ["tt"], NAMES)
    with pytest.raises(review_table.TableError):
        review_table.samples(os.path.join(CASES, "review_run"), ["tt"], NAMES)
    assert review_table.main([os.path.join(CASES, "review_garbled"), "--corners", "tt",
                              "--column", "f_lp_hz:corner:.1f:Hz"]) == 1


def test_crossings_in_the_order_given_without_a_seed_column():
    folder = os.path.join(CASES, "crossing_run")
    rows = review_table.crossings(folder, ["ff_cold_high", "ss_hot_low"], ["step_pct"])
    lines = review_table.table(rows, [("step_pct", "largest step", ".3f", "%")])
    assert review_table.summary(rows, [("step_pct", "step", ".3f", "%")]) == [
        "crossings: 2 of 2 with every figure; step_pct 1.356 to 1.361 %"]
    assert lines[3:7] == ["   * - crossing", "     - largest step", "   * - ff_cold_high", "     - 1.356 %"]
    assert lines[-1] == "     - 1.361 %"
    with pytest.raises(review_table.TableError):
        review_table.crossings(folder, ["ss_hot_low", "no_such_corner"], ["step_pct"])


def test_ngspice_figures_with_padding_from_another_log():
    folder = os.path.join(CASES, "crossing_run")
    rows = review_table.crossings(folder, ["ss_hot_low", "ff_cold_high"], ["dac_step_pct", "span_low"], "run.log")
    assert rows[0][2] == {"dac_step_pct": 1.38, "span_low": 0.723}
    assert rows[1][2] == {"dac_step_pct": 1.356}
