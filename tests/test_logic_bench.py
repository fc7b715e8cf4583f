# ------------------------------------------------------------------------------
# test_logic_bench.py Transcripts of the search's testbenches and DAC table
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import dac_table  # noqa: E402
import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ---- search testbench

def test_passing_search():
    figures = logic.search_figures(case("logic_search_pass.txt"))
    assert figures["failures"] == 0
    assert all(figures[f"failures_{check}"] == 0 for check in logic.CHECKS)
    assert figures["runs"] == 1140
    assert [figures[f"runs_{disturbance}"] for disturbance in logic.DISTURBANCES] == [795, 75, 75, 135, 60]
    assert figures["done_worst_ms"] == pytest.approx(3.5324)
    assert figures["restart_worst_ms"] == pytest.approx(2.5253)


def test_failing_search_counts_every_check():
    figures = logic.search_figures(case("logic_search_fail.txt"))
    assert figures["failures"] == 10
    assert [figures[f"failures_{check}"] for check in logic.CHECKS] == [1, 2, 1, 0, 1, 3, 2]
    assert figures["done_worst_ms"] == pytest.approx(5.021)


@pytest.mark.parametrize("name", ["logic_search_garbled.txt", "logic_search_missing.txt",
                                  "logic_search_miscount.txt", "logic_search_kind_swapped.txt",
                                  "logic_search_unknown_kind.txt"])
def test_broken_search_transcript_fails(name):
    with pytest.raises(logic.LogicError):
        logic.search_figures(case(name))


@pytest.mark.parametrize("line", ["failures_restart_ready_wait = 0", "failures_restart_ready_done = 0",
                                  "runs_ready_fall_wait = 135", "runs_ready_fall_done = 60",
                                  "restart_worst_ms = 2.5253"])
def test_search_summary_line_missing_fails(line):
    text = case("logic_search_pass.txt")
    assert line + "\n" in text
    with pytest.raises(logic.LogicError):
        logic.search_figures(text.replace(line + "\n", ""))


def test_search_runs_not_adding_up_fails():
    text = case("logic_search_pass.txt").replace("runs_ready_fall_done = 60", "runs_ready_fall_done = 59")
    with pytest.raises(logic.LogicError):
        logic.search_figures(text)


def test_search_without_new_disturbance_fails():
    text = (case("logic_search_pass.txt").replace("runs = 1140", "runs = 1005")
            .replace("runs_ready_fall_wait = 135", "runs_ready_fall_wait = 0"))
    with pytest.raises(logic.LogicError):
        logic.search_figures(text)


def test_repeated_failures_line_fails():
    text = case("logic_search_pass.txt") + "failures = 0\n"
    with pytest.raises(logic.LogicError):
        logic.search_figures(text)


def test_search_without_runs_fails():
    text = case("logic_search_pass.txt").replace("runs = 1140", "runs = 0")
    with pytest.raises(logic.LogicError):
        logic.search_figures(text)


# ---- reset test

def test_reset_transcripts():
    assert logic.unknown_outputs(case("logic_reset_pass.txt")) == 0
    assert logic.unknown_outputs(case("logic_reset_fail.txt")) == 2


def test_broken_reset_transcript_fails():
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs(case("logic_reset_garbled.txt"))
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs("UNKNOWN az from 106.812 us\n")


# ---- DAC table from the echoed deck

def test_echoed_g_values():
    text = case("dac_echo_tt.txt")
    values = dac_table.g_values(text)
    assert len(values) == 64
    assert values[32] == pytest.approx(1.02579e-7)
    assert values[0] / values[32] == pytest.approx(0.722949, abs=1e-5)
    assert values[63] / values[32] == pytest.approx(1.214859, abs=1e-5)
    assert dac_table.figures(text, ["g_ratio_code0"])["g_ratio_code0"] == pytest.approx(0.72294914164)


def test_broken_echo_fails():
    text = case("dac_echo_tt.txt")
    with pytest.raises(dac_table.TableError):
        dac_table.g_values(text.replace("g_code 40 ", "g_code 41 "))
    with pytest.raises(dac_table.TableError):
        dac_table.g_values(text.replace("g_code 63 1.24619E-07\n", ""))
    with pytest.raises(dac_table.TableError):
        dac_table.g_values(text.replace("g_code 17 ", "g_code 17 nan "))
    with pytest.raises(dac_table.TableError):
        dac_table.figures(text.replace("g_ratio_code0 = 7.2294914164e-01", "g_ratio_code0 = 7.2.9"),
                          ["g_ratio_code0"])


# ---- testbench refuses a broken table

@pytest.fixture(scope="module")
def search_bench(tmp_path_factory):
    compiled = str(tmp_path_factory.mktemp("search") / "search_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "search_tb", "-o", compiled, logic.SEARCH_TB, logic.RTL],
                   check=True)
    return compiled


@pytest.mark.parametrize("name", ["dac_g_table_garbled.txt", "dac_g_table_short.txt", "no_such_table.txt"])
def test_bench_refuses_broken_table(search_bench, name):
    result = subprocess.run(["vvp", "-n", search_bench, f"+table={os.path.join(CASES, name)}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
