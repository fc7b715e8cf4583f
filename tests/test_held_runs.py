# ------------------------------------------------------------------------------
# test_held_runs.py   The held decks' check of the bias block's state
# ------------------------------------------------------------------------------
# run_held accepts an operating point only with the ready flag over dvdd/2,
# and otherwise runs the deck again from a settled node set. ngspice is not
# run here: the deck runner and the settled state are stand-ins.

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import common  # noqa: E402

ENV = {"DVDD": 1.2, "DIR": "/nonexistent"}
LINES = ["* title", "vground vss 0 -0.6", ".end"]
DECK = common.HeldDeck(LINES, 26, 0.6)


@pytest.fixture
def runs(monkeypatch, tmp_path):
    calls = []
    answers = []

    def run(env, name, lines):
        calls.append((name, list(lines)))
        answer = answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return answer

    nodeset = tmp_path / "settle.nodeset"
    nodeset.write_text(".nodeset v(avdd)=3.3\n")
    monkeypatch.setattr(common, "run", run)
    def settled_state(env, code, inn):
        assert (code, inn) == (26, 0.6)
        return str(nodeset)

    monkeypatch.setattr(common, "settled_state", settled_state)
    monkeypatch.setattr(common, "RERUNS", [])
    return calls, answers


def test_started_bias_is_taken_at_once(runs):
    calls, answers = runs
    answers.append({"bias_ready_v": 1.2, "hp_inn_uv": 0.5})
    assert common.run_held(ENV, "ac", DECK)["hp_inn_uv"] == 0.5
    assert [name for name, _ in calls] == ["ac"] and common.RERUNS == []


def test_bias_without_current_is_found_again_from_the_settled_state(runs):
    calls, answers = runs
    answers += [{"bias_ready_v": 0.05}, {"bias_ready_v": 1.19, "hp_inn_uv": 0.4}]
    assert common.run_held(ENV, "ac", DECK)["hp_inn_uv"] == 0.4
    assert [name for name, _ in calls] == ["ac", "ac_settled"]
    seeded = calls[1][1]
    assert seeded[0] == DECK[0] and seeded[1].startswith(".include ") and seeded[2:] == LINES[1:]
    assert len(common.RERUNS) == 1 and "ready" in common.RERUNS[0]


def test_ready_just_under_half_dvdd_fails_and_a_failed_op_reruns(runs):
    calls, answers = runs
    answers += [common.BenchError("ngspice failed on ac.sp"), {"bias_ready_v": 0.59}]
    with pytest.raises(common.BenchError):
        common.run_held(ENV, "ac", DECK)
    assert [name for name, _ in calls] == ["ac", "ac_settled"]


def test_missing_ready_figure_is_not_a_pass(runs):
    calls, answers = runs
    answers += [{"hp_inn_uv": 0.5}, {"hp_inn_uv": 0.5}]
    with pytest.raises(common.BenchError):
        common.run_held(ENV, "ac", DECK)


def test_a_plain_list_is_refused(runs):
    with pytest.raises(common.BenchError):
        common.run_held(ENV, "ac", list(LINES))
