# ------------------------------------------------------------------------------
# test_measure.py     Known-answer tests of the measurement code
# ------------------------------------------------------------------------------

import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---- corner finder

def bandpass(freq, low_hz, high_hz, gain):
    s = 1j * freq
    return gain * (s / low_hz) / (1 + s / low_hz) / (1 + s / high_hz)


def test_corners_of_first_order_bandpass():
    freq = np.geomspace(0.5, 20e3, 400)
    response = np.abs(bandpass(freq, 8.0, 1000.0, 4.0))
    assert measure.corner_3db(freq, response, 100.0, "high") == pytest.approx(1008, rel=0.01)
    assert measure.corner_3db(freq, response, 100.0, "low") == pytest.approx(7.94, rel=0.01)


def test_corner_sides_are_not_swapped():
    freq = np.geomspace(0.5, 20e3, 400)
    response = np.abs(bandpass(freq, 20.0, 500.0, 1.0))
    assert measure.corner_3db(freq, response, 100.0, "high") > 400
    assert measure.corner_3db(freq, response, 100.0, "low") < 25


def test_gain_at_reference():
    freq = np.geomspace(1, 1e4, 200)
    assert measure.gain_at(freq, np.full(200, 4.0), 100.0) == pytest.approx(12.041, abs=0.001)
    assert measure.gain_at(freq, np.full(200, 2.0), 100.0) == pytest.approx(6.021, abs=0.001)


def test_corner_missing_fails():
    freq = np.geomspace(1, 1e4, 200)
    with pytest.raises(measure.MeasureError):
        measure.corner_3db(freq, np.ones(200), 100.0, "high")


# ---- phase margin

def two_pole_loop(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / (1 + s / pole1) / (1 + s / pole2)


def analytic_margin(dc_gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole_loop(middle, dc_gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


@pytest.mark.parametrize("pole2", [1e4, 1e5, 1e6])
def test_phase_margin_of_two_pole_loop(pole2):
    freq = np.geomspace(1, 1e9, 3000)
    loop = two_pole_loop(freq, 1000.0, 10.0, pole2)
    expected = analytic_margin(1000.0, 10.0, pole2)
    assert measure.phase_margin(freq, loop.real, loop.imag) == pytest.approx(expected, abs=0.5)


def test_phase_margin_of_integrator_loop():
    freq = np.geomspace(1, 1e9, 3000)
    s = 1j * freq
    loop = 1000.0 / s / (1 + s / 5000.0)
    # unity gain near 980 Hz; the pole adds atan(980/5000) = 11.1 deg of lag
    assert measure.phase_margin(freq, loop.real, loop.imag) == pytest.approx(78.9, abs=0.3)


def test_phase_margin_of_capacitor_loop_takes_the_falling_crossing():
    freq = np.geomspace(1, 1e9, 3000)
    s = 1j * freq
    loop = (s / 10.0) / (1 + s / 1000.0) / (1 + s / 2e5) * 30
    expected = None
    magnitude = np.abs(loop)
    index = max(i for i in range(len(freq) - 1) if magnitude[i] >= 1 > magnitude[i + 1])
    expected = 180 + math.degrees(np.angle(loop[index]))
    assert measure.phase_margin(freq, loop.real, loop.imag) == pytest.approx(expected, abs=0.5)
    assert 80 < expected < 100


def test_phase_margin_refuses_positive_feedback_sign():
    freq = np.geomspace(1, 1e9, 3000)
    loop = -two_pole_loop(freq, 1000.0, 10.0, 1e5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, loop.real, loop.imag)


# ---- distortion

def test_thd_of_known_harmonics():
    time = np.linspace(0, 0.4, 40001)
    f0 = 25.5
    wave = 0.02 * np.sin(2 * np.pi * f0 * time) + 0.0002 * np.sin(2 * np.pi * 3 * f0 * time)
    assert measure.thd_db(time, wave, f0, 4) == pytest.approx(-40.0, abs=0.1)
    wave = 0.02 * np.sin(2 * np.pi * f0 * time) + 0.0004 * np.cos(2 * np.pi * 2 * f0 * time)
    assert measure.thd_db(time, wave, f0, 4) == pytest.approx(-33.98, abs=0.1)


def test_thd_on_uneven_time_steps():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0, 0.2], rng.uniform(0, 0.2, 30000)]))
    f0 = 25.5
    wave = np.sin(2 * np.pi * f0 * time) + 0.003 * np.sin(2 * np.pi * 5 * f0 * time)
    assert measure.thd_db(time, wave, f0, 4) == pytest.approx(20 * math.log10(0.003), abs=0.2)


def test_thd_short_record_fails():
    time = np.linspace(0, 0.1, 1000)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, np.sin(2 * np.pi * 25.5 * time), 25.5, 4)


def channel_record(corner_hz, mode_v, steps=600):
    """Three periods of a 20 mV sine with -70 dBc of second and third and a decaying highpass mode.

    mode_v is the mode at the start of the last two periods.
    """
    f0 = 25.5
    time = np.linspace(0, 3 / f0, steps)
    harmonic = 0.02 * 10 ** (-70 / 20)
    wave = (0.02 * np.sin(2 * np.pi * f0 * time + 0.4) + harmonic * np.sin(4 * np.pi * f0 * time + 1.1)
            + harmonic * np.cos(6 * np.pi * f0 * time - 0.7) + 3e-4)
    wave += mode_v * np.exp(-2 * np.pi * corner_hz * (time - 1 / f0))
    return time, wave, 20 * math.log10(math.sqrt(2) * harmonic / 0.02)


@pytest.mark.parametrize("corner_hz, mode_v", [(6.5, 200e-6), (8.7, -200e-6), (7.4, 60e-6)])
def test_thd_with_a_decaying_mode(corner_hz, mode_v):
    time, wave, expected = channel_record(corner_hz, mode_v)
    assert expected == pytest.approx(-66.99, abs=0.01)
    assert measure.thd_db(time, wave, 25.5, 2) == pytest.approx(expected, abs=0.1)
    fit = measure.decay_fit(time, wave, 25.5, 2)
    assert fit.decay_v == pytest.approx(mode_v, rel=0.01)
    assert 1 / (2 * math.pi * fit.tau_s) == pytest.approx(corner_hz, rel=0.01)
    assert fit.amplitudes[0] == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("corner_hz", [6.5, 8.7])
def test_mean_only_thd_reads_the_mode_as_distortion(corner_hz):
    time, wave, expected = channel_record(corner_hz, 200e-6)
    mean_only = measure.thd_from(measure.harmonics(time, wave, 25.5, 2))
    assert mean_only > expected + 5
    assert measure.thd_db(time, wave, 25.5, 2) < mean_only - 5


def test_decay_fit_on_uneven_time_steps():
    rng = np.random.default_rng(11)
    f0 = 25.5
    time = np.sort(np.concatenate([[0, 3 / f0], rng.uniform(0, 3 / f0, 3000)]))
    wave = 0.02 * np.sin(2 * np.pi * f0 * time) + 2e-5 * np.sin(6 * np.pi * f0 * time)
    wave += 2e-4 * np.exp(-2 * np.pi * 6.5 * time)
    assert measure.thd_db(time, wave, f0, 2) == pytest.approx(-60.0, abs=0.2)


def test_thd_takes_a_repeated_time_point():
    time, wave, expected = channel_record(6.5, 200e-6)
    time = np.insert(time, 300, time[300])
    wave = np.insert(wave, 300, wave[300])
    assert measure.thd_db(time, wave, 25.5, 2) == pytest.approx(expected, abs=0.1)


def test_harmonics_in_order_of_their_number():
    time = np.linspace(0, 0.2, 4001)
    f0 = 25.5
    wave = 0.02 * np.sin(2 * np.pi * f0 * time) + 0.0004 * np.sin(4 * np.pi * f0 * time)
    wave += 0.0001 * np.sin(10 * np.pi * f0 * time)
    for decaying in (False, True):
        amplitudes = measure.harmonics(time, wave, f0, 4, decaying=decaying)
        assert amplitudes == pytest.approx([0.02, 0.0004, 0, 0, 0.0001], abs=2e-6)


def garbled(time, wave, fault):
    time, wave = time.copy(), wave.copy()
    if fault == "nan value":
        wave[300] = np.nan
    elif fault == "nan time":
        time[300] = np.nan
    elif fault == "unsorted time":
        time[[300, 301]] = time[[301, 300]]
    elif fault == "short value":
        wave = wave[:-1]
    elif fault == "two columns":
        wave = np.column_stack([wave, wave])
    return time, wave


@pytest.mark.parametrize("fault", ["nan value", "nan time", "unsorted time", "short value", "two columns"])
def test_thd_of_garbled_record_fails(fault):
    time, wave = garbled(*channel_record(6.5, 200e-6)[:2], fault)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, wave, 25.5, 2)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, wave, 25.5, 2)


def test_thd_of_record_shorter_than_its_periods_fails():
    time, wave, _ = channel_record(6.5, 200e-6)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, wave, 25.5, 4)
    with pytest.raises(measure.MeasureError):
        measure.decay_fit(time[time < 1.9 / 25.5], wave[time < 1.9 / 25.5], 25.5, 2)


@pytest.mark.parametrize("name", ["thd_one_column_wrdata.txt", "thd_ragged_wrdata.txt", "missing.txt"])
def test_command_line_thd_of_bad_file_fails(name):
    assert measure.main(["thd", os.path.join(CASES, name), "--f0", "25.5", "--periods", "2"]) == 1


def test_command_line_thd(tmp_path, capsys):
    time, wave, expected = channel_record(6.5, 200e-6)
    path = tmp_path / "thd.txt"
    np.savetxt(path, np.column_stack([time, wave]))
    assert measure.main(["thd", str(path), "--f0", "25.5", "--periods", "2"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "thd_db" and float(value) == pytest.approx(expected, abs=0.1)


# ---- noise

def test_white_noise_integral():
    freq = np.geomspace(1, 1e4, 300)
    rms = measure.integrated_noise(freq, np.full(300, 1e-6), 8.0, 1000.0)
    assert rms == pytest.approx(1e-6 * math.sqrt(992.0), rel=0.005)


def test_flicker_noise_integral():
    freq = np.geomspace(1, 1e4, 300)
    density = 1e-6 / np.sqrt(freq)
    rms = measure.integrated_noise(freq, density, 8.0, 1000.0)
    assert rms == pytest.approx(1e-6 * math.sqrt(math.log(1000 / 8.0)), rel=0.005)


def test_noise_band_outside_sweep_fails():
    freq = np.geomspace(10, 1e4, 300)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, np.full(300, 1e-6), 8.0, 1000.0)


# ---- worst case

def test_worst_in_both_orders():
    assert measure.worst([3.1, 4.2], "max") == 4.2
    assert measure.worst([4.2, 3.1], "max") == 4.2
    assert measure.worst([61.0, 72.5], "min") == 61.0
    assert measure.worst([72.5, 61.0], "min") == 61.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")


# ---- files and command line

def test_command_line_response(tmp_path, capsys):
    freq = np.geomspace(1, 1e4, 300)
    response = bandpass(freq, 8.0, 1000.0, 4.0)
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.column_stack([freq, response.real, response.imag]))
    assert measure.main(["response", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f_lp_hz"]) == pytest.approx(1008, rel=0.01)
    assert float(printed["f_hp_hz"]) == pytest.approx(7.94, rel=0.01)
    assert float(printed["gain_db"]) == pytest.approx(12.04 - 0.04, abs=0.05)


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "short_wrdata.txt", "missing.txt"])
def test_command_line_bad_input_fails(name):
    assert measure.main(["response", os.path.join(CASES, name)]) == 1


def test_command_line_worst_from_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("iavdd_enlow_na = 12.5\nother = 3\niavdd_nodvdd_na = 48.25\n")
    assert measure.main(["worst", str(log), "--names", "iavdd_enlow_na", "iavdd_nodvdd_na",
                         "--sense", "max", "--name", "iavdd_na"]) == 0
    assert capsys.readouterr().out.strip() == "iavdd_na = 48.25"
    log.write_text("iavdd_enlow_na = 48.25\niavdd_nodvdd_na = 12.5\n")
    assert measure.main(["worst", str(log), "--names", "iavdd_enlow_na", "iavdd_nodvdd_na",
                         "--sense", "max", "--name", "iavdd_na"]) == 0
    assert capsys.readouterr().out.strip() == "iavdd_na = 48.25"


def test_command_line_worst_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("iavdd_enlow_na = 12.5\n")
    assert measure.main(["worst", str(log), "--names", "iavdd_enlow_na", "iavdd_nodvdd_na",
                         "--sense", "max", "--name", "iavdd_na"]) == 1
    log.write_text("iavdd_enlow_na = 12.5\niavdd_nodvdd_na = n/a\n")
    assert measure.main(["worst", str(log), "--names", "iavdd_enlow_na", "iavdd_nodvdd_na",
                         "--sense", "max", "--name", "iavdd_na"]) == 1


# ---- operating point check

LOG_CONVERGED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""
LOG_FALLBACK = LOG_CONVERGED + """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_op_check_passes_converged_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG_CONVERGED)
    assert measure.operating_point_fallbacks(path) == 0
    assert measure.main(["op-check", str(path)]) == 0


def test_op_check_fails_on_fallback(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG_FALLBACK)
    assert measure.operating_point_fallbacks(path) == 1
    assert measure.main(["op-check", str(path)]) == 1


@pytest.mark.parametrize("text", [None, "", "Error: no such vector\n"])
def test_op_check_missing_or_empty_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    if text is not None:
        path.write_text(text)
    assert measure.main(["op-check", str(path)]) == 1


# ---- settled states from raw files

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import common  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_last_point_takes_the_last_voltages_by_node():
    values = common.last_point(os.path.join(CASES, "settle_point_raw.txt"))
    assert values == {"avdd": 3.3, "xdut.xhp.y": 0.662}


def test_nodeset_names_nodes_not_vectors(tmp_path):
    raw = tmp_path / "settle.raw"
    raw.write_text(open(os.path.join(CASES, "settle_point_raw.txt")).read())
    lines = open(common.nodeset_from(str(raw))).read().splitlines()
    assert lines == [".nodeset v(avdd)=3.3", ".nodeset v(xdut.xhp.y)=0.662"]


def test_last_point_short_record_fails(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_text(open(os.path.join(CASES, "settle_point_raw.txt")).read().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(common.BenchError):
        common.last_point(str(raw))


# ---- the search loop's netlist

def spice_text(name):
    with open(os.path.join(os.path.dirname(__file__), "..", "spice", name)) as handle:
        return handle.read()


def test_loop_text_holds_hp_and_keeps_the_rest():
    channel, top = spice_text("channel.spice"), spice_text("logvane.spice")
    text = common.loop_text(channel, top)
    assert "hp_section" not in text
    assert re.search(r"^rhold\s+hp\s+inn\s+1k$", text, re.M)
    assert re.search(r"^xhpload\s+inn\s+vbias_a\s+vbias_b\s+avdd\s+vss\s+highpass_load$", text, re.M)
    assert re.search(r"^xlpload\s+inn\s+vtail\s+avdd\s+vss\s+lowpass_load$", text, re.M)
    assert "_integrator" not in text.split(".subckt channel_loop")[1]
    assert ".subckt channel_loop " in text and ".subckt logvane_loop " in text
    # every other instance of the channel is kept, word for word
    kept = [line for line in channel.splitlines() if line[:1] in "xc" and not line.startswith(("xhp", "xloss"))]
    assert kept and all(line in text for line in kept)


def gate_area_um2(text, line):
    """Gate area in um2 of the devices whose gate is on line, from lines of instances."""
    area = 0.0
    for fields in (row.split() for row in text.splitlines()):
        if len(fields) >= 8 and fields[0].startswith("x") and fields[2] == line:
            sizes = dict(field.split("=") for field in fields[6:8])
            area += float(sizes["w"].rstrip("u")) * float(sizes["l"].rstrip("u"))
    return area


def test_loop_load_has_the_sections_gate_area_on_each_bias_line():
    unit = gate_area_um2(spice_text("ota.spice"), "vbias")
    section = spice_text("hp_section.spice")
    units_a = len(re.findall(r"^xa\d+\s.*\svbias_a\s+avdd\s+vss\s+ota$", section, re.M))
    units_b = len(re.findall(r"^xb\s.*\svbias_b\s+avdd\s+vss\s+ota$", section, re.M))
    assert (unit, units_a, units_b) == (60.0, 20, 1)
    assert gate_area_um2(common.HIGHPASS_LOAD, "vbias_a") == units_a * unit
    assert gate_area_um2(common.HIGHPASS_LOAD, "vbias_b") == units_b * unit


def test_loop_load_has_the_integrators_gate_area_on_vtail():
    unit = gate_area_um2(spice_text("ota.spice"), "vbias")
    units = sum(len(re.findall(r"^x\w+\s.*\svtail\s+avdd\s+vss\s+ota$", spice_text(name), re.M))
                for name in ("lossy_integrator.spice", "lossless_integrator.spice"))
    assert units == 6
    assert gate_area_um2(common.LOWPASS_LOAD, "vtail") == units * unit


def test_loop_text_with_the_filter_ahead_of_the_replica_fails():
    lines = spice_text("channel.spice").splitlines()
    filters = [line for line in lines if line.startswith("xloss")]
    rest = [line for line in lines if not line.startswith("xloss")]
    at = next(index for index, line in enumerate(rest) if line.startswith("xrep"))
    channel = "\n".join(rest[:at] + filters + rest[at:])
    with pytest.raises(common.BenchError):
        common.loop_text(channel, spice_text("logvane.spice"))


def test_loop_text_without_the_section_fails():
    channel = "\n".join(line for line in spice_text("channel.spice").splitlines() if not line.startswith("xhp"))
    with pytest.raises(common.BenchError):
        common.loop_text(channel, spice_text("logvane.spice"))


# ---- levels against the unit's output floor

import thd  # noqa: E402


def test_floor_margin_takes_the_lowest_level_in_either_order():
    assert thd.floor_margin_mv([0.52, 0.47, 0.61]) == pytest.approx(-30.0)
    assert thd.floor_margin_mv([0.61, 0.52, 0.47]) == pytest.approx(-30.0)
    assert thd.floor_margin_mv([0.55, 0.58]) == pytest.approx(50.0)


@pytest.mark.parametrize("levels", [[], [0.5, float("nan")], [0.5, "0.4"], [0.5, None]])
def test_floor_margin_of_unreadable_levels_fails(levels):
    with pytest.raises(common.BenchError):
        thd.floor_margin_mv(levels)


# ---- node sets with ground at inn

def test_shifted_nodeset_moves_every_level(tmp_path):
    path = tmp_path / "settle.nodeset"
    path.write_text(".nodeset v(avdd)=3.3\n.nodeset v(xdut.hp)=0.6\n")
    lines = open(common.shifted_nodeset(str(path), -0.6)).read().splitlines()
    assert lines == [".nodeset v(avdd)=2.7", ".nodeset v(xdut.hp)=0"]


@pytest.mark.parametrize("text", ["", ".nodeset v(avdd)=3.3\n.nodeset v(hp)=\n", ".ic v(avdd)=3.3\n"])
def test_shifted_nodeset_of_garbled_file_fails(tmp_path, text):
    path = tmp_path / "settle.nodeset"
    path.write_text(text)
    with pytest.raises(common.BenchError):
        common.shifted_nodeset(str(path), -0.6)
