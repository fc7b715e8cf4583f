# ------------------------------------------------------------------------------
# test_settling.py    Known-answer tests of the settling time after done
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
SIGNAL_HZ = 25.5


def settling_sine(tau_s, excess, start_s=0.0, stop_s=None, steps=20000):
    """A 20 mV sine whose amplitude is 1 + excess at start_s and settles with tau_s."""
    stop_s = stop_s or start_s + 14 * tau_s + 4 / SIGNAL_HZ
    time = np.linspace(0, stop_s, steps)
    envelope = 1 + excess * np.exp(-np.clip(time - start_s, 0, None) / tau_s)
    return time, 0.02 * envelope * np.sin(2 * np.pi * SIGNAL_HZ * time + 0.3)


def expected_settling(tau_s, excess, tolerance=0.01):
    """End of the first one-period window whose mean envelope lies within tolerance of 1."""
    period = 1 / SIGNAL_HZ
    spread = tau_s / period * (math.exp(period / tau_s) - 1)
    return tau_s * math.log(abs(excess) * spread / tolerance)


# ---- known settling

@pytest.mark.parametrize("tau_s", [0.03, 0.06])
def test_settling_of_known_time_constant(tau_s):
    time, wave = settling_sine(tau_s, 1.0)
    found = measure.settling_time(time, wave, SIGNAL_HZ, 0.0)
    assert found == pytest.approx(expected_settling(tau_s, 1.0), rel=0.03)


def test_settling_counts_at_the_window_end():
    time, wave = settling_sine(0.03, 1.0)
    found = measure.settling_time(time, wave, SIGNAL_HZ, 0.0)
    # 159.9 ms at the window's end; its start would read 120.7 ms
    assert found == pytest.approx(0.1599, abs=0.003)


def test_settling_from_below_and_after_a_late_start():
    time, wave = settling_sine(0.03, -0.5, start_s=0.0128)
    found = measure.settling_time(time, wave, SIGNAL_HZ, 0.0128)
    assert found == pytest.approx(expected_settling(0.03, -0.5), rel=0.03)


def test_settling_of_a_record_settled_from_the_start_is_one_period():
    time = np.linspace(0, 0.4, 8000)
    wave = 0.02 * np.sin(2 * np.pi * SIGNAL_HZ * time)
    assert measure.settling_time(time, wave, SIGNAL_HZ, 0.0) == pytest.approx(1 / SIGNAL_HZ, rel=0.02)


def test_settling_on_uneven_time_steps():
    rng = np.random.default_rng(11)
    time = np.sort(np.concatenate([[0, 0.6], rng.uniform(0, 0.6, 30000)]))
    wave = 0.02 * (1 + np.exp(-time / 0.03)) * np.sin(2 * np.pi * SIGNAL_HZ * time)
    found = measure.settling_time(time, wave, SIGNAL_HZ, 0.0)
    assert found == pytest.approx(expected_settling(0.03, 1.0), rel=0.03)


# ---- records that do not settle

def test_settling_slower_than_the_record_fails():
    time, wave = settling_sine(0.2, 1.0, stop_s=0.4)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, wave, SIGNAL_HZ, 0.0)


def test_beating_record_fails():
    time = np.linspace(0, 0.6, 12000)
    wave = 0.02 * np.sin(2 * np.pi * SIGNAL_HZ * time) + 0.002 * np.sin(2 * np.pi * 27.0 * time)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, wave, SIGNAL_HZ, 0.0)


def test_record_without_the_fundamental_fails():
    time = np.linspace(0, 0.4, 8000)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.zeros_like(time), SIGNAL_HZ, 0.0)


# ---- garbled records

def garbled(fault):
    time, wave = settling_sine(0.03, 1.0)
    if fault == "nan":
        wave[500] = np.nan
    elif fault == "time_back":
        time[500] = time[498]
    elif fault == "lengths":
        wave = wave[:-1]
    elif fault == "short":
        time, wave = time[:400], wave[:400]
    return time, wave


@pytest.mark.parametrize("fault", ["nan", "time_back", "lengths", "short"])
def test_garbled_record_fails(fault):
    time, wave = garbled(fault)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, wave, SIGNAL_HZ, 0.0)


@pytest.mark.parametrize("start_s", [-0.01, 0.5])
def test_start_outside_the_record_fails(start_s):
    time, wave = settling_sine(0.03, 1.0, stop_s=0.55)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, wave, SIGNAL_HZ, start_s)


# ---- channel bench's post

DONE_S = 2.762189e-3
STOP_S = 0.16
MODE_TAU_S = 0.02


def channel_run(folder, log="t_done_s            =  2.762189e-03\n"):
    """A channel record whose gain settles from done with the highpass's time constant, and its log."""
    time = np.linspace(0, STOP_S, 16001)
    source = 0.005 * np.sin(2 * np.pi * SIGNAL_HZ * time)
    output = 4 * source * (1 + 0.5 * np.exp(-np.clip(time - DONE_S, 0, None) / MODE_TAU_S))
    np.savetxt(os.path.join(folder, "channel.txt"), np.column_stack([time, output, time, source]))
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


def channel_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "channel_post.py")],
                          env=environment, capture_output=True, text=True)


def test_channel_post_prints_the_settling_after_done(tmp_path):
    channel_run(tmp_path)
    result = channel_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["t_settle_ms"]) == pytest.approx(1e3 * expected_settling(MODE_TAU_S, 0.5), rel=0.03)
    # the gain's two periods start with about 1% of excess left
    start_s, span_s = STOP_S - 2 / SIGNAL_HZ - DONE_S, 2 / SIGNAL_HZ
    excess = 0.5 * MODE_TAU_S / span_s * (math.exp(-start_s / MODE_TAU_S) - math.exp(-(start_s + span_s) / MODE_TAU_S))
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(4 * (1 + excess)), abs=0.005)


@pytest.mark.parametrize("log", ["", "t_done_s = \n", "t_done_s = done\n"])
def test_channel_post_without_done_fails(tmp_path, log):
    channel_run(tmp_path, log)
    assert channel_post(tmp_path).returncode != 0
