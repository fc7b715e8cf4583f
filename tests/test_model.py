# ------------------------------------------------------------------------------
# test_model.py       Known answers of the channel model and its bench
# ------------------------------------------------------------------------------

import copy
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import channel  # noqa: E402
import model as bench  # noqa: E402


@pytest.fixture
def parameters():
    return channel.load_parameters(os.path.join(CASES, "model_parameters.json"))


def ideal(parameters, g=1e-7, c=10e-12):
    """The case's parameters with silent, lossless units and no parasitics, every integrator unit at g."""
    parameters = copy.deepcopy(parameters)
    for unit in parameters["units"].values():
        unit.update(g_out_s=0.0, b_plus_f=0.0, b_minus_f=0.0, c_in_f=0.0, c_couple_f=0.0, c_out_f=0.0,
                    noise_white_v2hz=0.0, noise_flicker_v2hz=0.0)
    parameters["units"]["integrator"].update(g_s=g, g_minus_s=g)
    caps = parameters["capacitance_f"]
    caps.update(c1=c, c2=c, lp_wire=0.0, out_wire=0.0, out_load=0.0, c_hp=0.0)
    return parameters


# ---- corners

def test_single_pole_corner():
    assert channel.pole_pair_corner(1000.0) == pytest.approx(1000.0, rel=1e-12)
    # against the gain at 100 Hz: 1 + (f/p)^2 = 2 (1 + 0.01)
    assert channel.pole_pair_corner(1000.0, reference_hz=100.0) == pytest.approx(1000 * math.sqrt(1.02), rel=1e-12)


def test_equal_poles_corner():
    assert channel.pole_pair_corner(1554.0, 1554.0) == pytest.approx(0.6436 * 1554.0, rel=1e-4)
    assert channel.pole_pair_corner(1554.0, 1554.0) == pytest.approx(1554.0 * math.sqrt(math.sqrt(2) - 1), rel=1e-12)


def test_unequal_poles_in_both_orders():
    # poles at p and 2p: x^4 + 5 x^2 - 4 = 0 in x = f/p
    expected = 1000.0 * math.sqrt((-5 + math.sqrt(41)) / 2)
    assert channel.pole_pair_corner(1000.0, 2000.0) == pytest.approx(expected, rel=1e-12)
    assert channel.pole_pair_corner(2000.0, 1000.0) == pytest.approx(expected, rel=1e-12)


def test_crossing_of_a_single_pole():
    magnitude = lambda f: 1 / math.sqrt(1 + (f / 1000.0) ** 2)
    assert channel.crossing(magnitude, 100.0, "high") == pytest.approx(1000 * math.sqrt(1.02), rel=1e-9)
    highpass = lambda f: 1 / math.sqrt(1 + (8.0 / f) ** 2)
    assert channel.crossing(highpass, 400.0, "low") == pytest.approx(8.0 / math.sqrt(1 + 2 * (8.0 / 400) ** 2),
                                                                      rel=1e-9)
    with pytest.raises(channel.ModelError):
        channel.crossing(lambda f: 1.0, 100.0, "high")


def test_highpass_formula():
    # 1 / (2 pi R K C (1 + 1/(gm_a R))) with K = 10 and gm_a R = 100
    expected = 1 / (2 * math.pi * 50e6 * 10 * 40e-12 * 1.01)
    assert channel.highpass_corner(50e6, 2e-6, 2e-7, 40e-12) == pytest.approx(expected, rel=1e-12)
    assert channel.highpass_corner(50e6, 2e-6, 2e-7, 40e-12) == pytest.approx(7.8787, rel=1e-4)
    # the output conductance on y adds to gm_b and to gm_a
    assert channel.highpass_corner(50e6, 2e-6, 2e-7, 40e-12, 1e-9) == pytest.approx(
        (2e-7 + 1e-9) / (2 * math.pi * 40e-12 * (50e6 * (2e-6 + 1e-9) + 1)), rel=1e-12)


def test_nodal_highpass_follows_the_formula(parameters):
    parameters = ideal(parameters, g=1e-3, c=10e-12)
    parameters["capacitance_f"]["c_y"] = 1e-18
    fc = channel.highpass_corner(50e6, 20 * 1e-7, 2e-7, 40e-12)
    # read against 100 Hz, where a first-order highpass stands at 1/sqrt(1 + (fc/100)^2)
    expected = fc / math.sqrt(1 + 2 * (fc / 100) ** 2)
    magnitude = lambda f: float(channel.channel_gain(parameters, f)[0])
    assert channel.crossing(magnitude, 100.0, "low") == pytest.approx(expected, rel=1e-3)
    # the passband loses 1/(1 + 1/(gm_a R)) to the string
    passband = 4 / 1.01 / math.sqrt(1 + (fc / 100) ** 2)
    assert 20 * math.log10(magnitude(100.0)) == pytest.approx(20 * math.log10(passband), abs=0.005)


def test_nodal_lowpass_is_two_poles_and_gain_4(parameters):
    parameters = ideal(parameters)
    pole = 1e-7 / (2 * math.pi * 10e-12)
    read = channel.reading(lambda f: channel.lowpass_gain(parameters, f))
    assert read["f_lp_hz"] == pytest.approx(channel.pole_pair_corner(pole, pole, 100.0), rel=1e-6)
    assert read["gain_db"] == pytest.approx(20 * math.log10(4 / (1 + (100 / pole) ** 2)), abs=1e-6)
    assert channel.lowpass_poles(parameters) == pytest.approx((pole, pole), rel=1e-12)


def test_output_conductance_lowers_the_lossy_gain():
    assert channel.lossy_gain(4e-7, 1e-7, 5e-11) == pytest.approx(4 / (1 + 5e-4), rel=1e-12)
    assert channel.integrator_pole(1e-7, 10e-12, 1e-10) == pytest.approx(1.001e-7 / (2 * math.pi * 10e-12))


def test_transconductance_lag_raises_the_lossless_pole(parameters):
    # a lag of g tau acts as a capacitance of -g tau on a unit in unity feedback
    parameters = ideal(parameters)
    parameters["units"]["integrator"]["b_minus_f"] = 100e-15
    _, lossless = channel.lowpass_poles(parameters)
    assert lossless == pytest.approx(1e-7 / (2 * math.pi * (10e-12 - 100e-15)), rel=1e-12)


# ---- calibration

def test_search_truncates_on_a_monotone_table():
    table = [1.0 + 0.01 * code for code in range(64)]
    code, trials = channel.search(lambda trial: table[trial] > 1.255)
    assert code == 25
    assert [trial for trial, _ in trials] == [32, 16, 24, 28, 26, 25]
    assert channel.search(lambda trial: True)[0] == 0
    assert channel.search(lambda trial: False)[0] == 63


def test_search_clears_the_bit_when_too_high():
    # a table that falls with code flips every decision
    table = [2.0 - 0.01 * code for code in range(64)]
    code, _ = channel.search(lambda trial: table[trial] > 1.745)
    assert code == 63


def test_ramp_and_its_crossing():
    assert channel.ramp_voltage(1e-9, 0.0, 1e-12, 1e-3) == pytest.approx(1.0)
    assert channel.crossing_time(1e-9, 0.0, 1e-12, 0.2) == pytest.approx(200e-6)
    # I/g_out = 1 V and C/g_out = 1 ms: half of it at ln 2 ms
    assert channel.crossing_time(1e-9, 1e-9, 1e-12, 0.5) == pytest.approx(1e-3 * math.log(2), rel=1e-12)
    assert channel.ramp_voltage(1e-9, 1e-9, 1e-12, 1e-3 * math.log(2)) == pytest.approx(0.5, rel=1e-12)
    assert channel.crossing_time(1e-9, 1e-9, 1e-12, 1.5) == math.inf


def test_dac_fit_recovers_a_power_law():
    codes = [0, 16, 32, 48, 63]
    g = [2e-9 * (43 + code) ** 0.59 for code in codes]
    scale, exponent, error = channel.dac_fit(codes, g)
    assert exponent == pytest.approx(0.59, rel=1e-9)
    assert error < 1e-9
    assert channel.dac_g((scale, exponent), 20) == pytest.approx(2e-9 * 63 ** 0.59, rel=1e-9)
    g[2] *= 1.01
    assert channel.dac_fit(codes, g)[2] == pytest.approx(0.8, abs=0.2)


def test_replica_ramp_at_its_target(parameters):
    parameters = copy.deepcopy(parameters)
    search = parameters["units"]["search"]
    search.update(g_out_s=0.0, c_couple_f=0.0, c_out_f=0.0)
    parameters["capacitance_f"].update(vrep_node=2e-12, comparator_ramp=0.0, nout_wire=0.0)
    parameters["release_step_v"] = 0.0
    # 25 mV for 6 periods onto 2 pF reaches 200 mV at g = 8 C / (6 T)
    g = 8 * 2e-12 * channel.CLOCK_HZ / 6
    assert channel.replica_ramp(parameters, g) == pytest.approx(0.2, rel=1e-9)
    assert channel.replica_ramp(parameters, 2 * g) == pytest.approx(0.4, rel=1e-9)

    # a lag of one twelfth of the ramp takes that share off, and the release step adds on
    lag = channel.RAMP_PERIODS / channel.CLOCK_HZ / 12
    parameters["release_step_v"] = 1e-3
    assert channel.replica_ramp(parameters, g, lag) == pytest.approx(0.2 * 11 / 12 + 1e-3, rel=1e-9)
    assert channel.replica_ramp(parameters, g, 0.0, 0.5 * channel.RAMP_PERIODS / channel.CLOCK_HZ) == \
        pytest.approx(0.1 + 1e-3, rel=1e-9)


def test_lag_from_the_dac_codes(parameters):
    dac = parameters["dac"]
    assert channel.replica_lag(parameters, 32) == pytest.approx(2.2e-13 / 1.03e-7, rel=1e-12)
    between = 0.5 * (2.4e-13 / 7.2e-8 + 2.3e-13 / 8.9e-8)
    assert channel.replica_lag(parameters, 8) == pytest.approx(between, rel=1e-12)
    dac["b_f"] = [-2.0e-13, -2.1e-13, -2.2e-13, -2.3e-13, -2.4e-13]
    assert channel.replica_lag(parameters, 0) == pytest.approx(2.0e-13 / 7.2e-8, rel=1e-12)


def ideal_replica(parameters, lag_s=0.0):
    """The case's replica with a straight ramp: no output conductance, a lag of lag_s at every code."""
    parameters = copy.deepcopy(parameters)
    parameters["units"]["search"]["g_out_s"] = 0.0
    dac = parameters["dac"]
    dac["b_f"] = [-lag_s * g for g in dac["g_s"]]
    return parameters


def exact_code(parameters, lag_s=0.0):
    """The code, not truncated, at which the comparator's view of the ramp meets its threshold."""
    fit = channel.dac_fit(parameters["dac"]["codes"], parameters["dac"]["g_s"])
    threshold = parameters["vcal_step_v"] + parameters["comparator_offset_v"] - parameters["release_step_v"]
    duration = channel.RAMP_PERIODS / channel.CLOCK_HZ - parameters["comparator_delay_s"] - lag_s
    g = threshold * channel.replica_capacitance(parameters) / (channel.replica_current(parameters, 1.0) * duration)
    return (g / fit[0]) ** (1 / fit[1]) - channel.DAC_OFFSET_UNITS


def test_calibration_on_the_case(parameters):
    result = channel.calibrate(parameters)
    fit, code = result["fit"], result["code"]
    assert channel.trial_too_high(parameters, channel.dac_g(fit, code), code) is False
    assert channel.trial_too_high(parameters, channel.dac_g(fit, code + 1), code + 1) is True

    # the comparator's delay reads the ramp earlier, so a longer one lets more g pass
    parameters["comparator_delay_s"] = 20e-6
    assert channel.calibrate(parameters)["code"] > code + 3


@pytest.mark.parametrize("lag_s", [0.0, 2e-6])
def test_code_follows_its_equation(parameters, lag_s):
    parameters = ideal_replica(parameters, lag_s)
    exact = exact_code(parameters, lag_s)
    assert 1 < exact < 62
    assert channel.calibrate(parameters)["code"] == math.floor(exact)


def test_moved_ramp_periods_move_the_code(parameters, monkeypatch):
    # five ramp periods where six are designed need 6/5 of the g
    parameters = ideal_replica(parameters)
    before = channel.calibrate(parameters)["code"]
    monkeypatch.setattr(channel, "RAMP_PERIODS", 5)
    fit = channel.dac_fit(parameters["dac"]["codes"], parameters["dac"]["g_s"])
    exact = exact_code(parameters)
    delay = parameters["comparator_delay_s"] * channel.CLOCK_HZ
    assert channel.dac_g(fit, exact) / channel.dac_g(fit, before) > (6 - delay) / (5 - delay) * 0.98
    after = channel.calibrate(parameters)["code"]
    assert after == math.floor(exact)
    assert after - before > 10


def test_moved_cr_moves_the_code(parameters):
    # 3% more capacitance on vrep needs 3% more g, about two codes
    parameters = ideal_replica(parameters)
    before = channel.calibrate(parameters)["code"]
    fit = channel.dac_fit(parameters["dac"]["codes"], parameters["dac"]["g_s"])
    g_before = channel.dac_g(fit, exact_code(parameters))
    added = 0.03 * channel.replica_capacitance(parameters)
    parameters["capacitance_f"]["vrep_node"] += added
    exact = exact_code(parameters)
    assert channel.dac_g(fit, exact) / g_before == pytest.approx(1.03, rel=1e-9)
    after = channel.calibrate(parameters)["code"]
    assert after == math.floor(exact)
    assert after > before


# ---- noise

def test_sum_in_power():
    assert channel.sum_in_power([[9.0], [16.0]]) == pytest.approx([25.0])
    assert math.sqrt(channel.integrate([8.0, 1000.0], [1e-12, 1e-12])) == pytest.approx(math.sqrt(992e-12))


def test_lossless_noise_through_its_own_pole(parameters):
    parameters = ideal(parameters)
    parameters["r_highpass_ohm"] = 1e30
    parameters["units"]["integrator"]["noise_white_v2hz"] = 1e-12
    rms, groups = channel.output_noise(parameters, points=4000)
    pole = 1e-7 / (2 * math.pi * 10e-12)
    lossless = math.sqrt(1e-12 * pole * (math.atan(1000 / pole) - math.atan(8 / pole)))
    assert groups["lossless"] == pytest.approx(lossless, rel=1e-3)
    # the lossy group holds five units at the same density, into a gain of 1 per unit
    assert rms == pytest.approx(math.sqrt(groups["lossless"] ** 2 + groups["lossy"] ** 2), rel=1e-9)
    assert groups["lossy"] > 2 * groups["lossless"]


def test_resistor_noise_is_4kTR(parameters):
    parameters = ideal(parameters)
    parameters["temperature_c"] = 27.0
    _, warm = channel.output_noise(parameters)
    parameters["temperature_c"] = 327.0 - 273.15 + 27.0
    _, hot = channel.output_noise(parameters)
    assert hot["resistor"] ** 2 / warm["resistor"] ** 2 == pytest.approx((327.0 + 27.0) / 300.15, rel=1e-9)
    assert warm["lossy"] == 0.0


def test_noise_fit_recovers_white_and_flicker():
    freq = np.geomspace(1, 10e3, 41)
    white, flicker, exponent, error = channel.fit_noise(freq, 1.5e-12 + 5e-10 / freq ** 1.06)
    assert white == pytest.approx(1.5e-12, rel=1e-3)
    assert flicker == pytest.approx(5e-10, rel=1e-3)
    assert exponent == pytest.approx(1.06, abs=1e-6)
    assert error < 0.1
    with pytest.raises(channel.ModelError):
        channel.fit_noise(freq, -np.ones_like(freq))


def test_noise_records_match_the_density(parameters):
    rms, _ = channel.output_noise(parameters)
    records = channel.noise_records(parameters, 16, 2048, 25.5 / 8)
    power = np.mean([channel.band_power(record, 8) for record in records])
    assert math.sqrt(power) == pytest.approx(rms, rel=0.05)


# ---- large signal

def test_curve_is_exact_on_a_quadratic_and_straight_past_its_ends():
    x = np.linspace(-0.4, 0.4, 9)
    curve = channel.Curve(x, x ** 2)
    value, slope = curve(np.array([0.13, -0.27]))
    assert value == pytest.approx([0.13 ** 2, 0.27 ** 2], abs=1e-12)
    assert slope == pytest.approx([0.26, -0.54], abs=1e-12)
    value, slope = curve(np.array([0.5]))
    end_slope = np.gradient(x ** 2, x)[-1]
    assert value[0] == pytest.approx(0.16 + end_slope * 0.1, abs=1e-12)
    assert channel.Curve(x, 2 * (x - 0.013)).zero() == pytest.approx(0.013, abs=1e-12)
    with pytest.raises(channel.ModelError):
        channel.Curve([0.0, 0.2, 0.1, 0.3], [0, 1, 2, 3])


def test_thd_of_a_known_record():
    phase = 2 * np.pi * np.arange(4096) / 2048
    record = np.sin(phase) + 0.005 * np.sin(2 * phase) + 0.01 * np.sin(3 * phase + 0.3)
    assert channel.thd_db(record, 2) == pytest.approx(20 * math.log10(math.hypot(0.005, 0.01)), abs=1e-6)
    assert channel.harmonic_amplitudes(2 * record, 2)[0] == pytest.approx(2.0, rel=1e-9)


def test_band_power_of_a_sine():
    time = np.arange(2048) / (2048 / (8 / 25.5))
    assert channel.band_power(0.3 * np.sin(2 * np.pi * 25.5 * time), 8) == pytest.approx(0.045, rel=1e-9)
    assert channel.band_power(0.3 * np.sin(2 * np.pi * 25.5 * 60 * time), 8) == pytest.approx(0.0, abs=1e-12)


def test_level_at_in_log_amplitude():
    assert channel.level_at([10e-3, 20e-3, 40e-3], [-50.0, -30.0, -20.0], -40.0) == pytest.approx(
        math.sqrt(200e-6), rel=1e-12)
    with pytest.raises(channel.ModelError):
        channel.level_at([10e-3, 20e-3], [-60.0, -50.0], -40.0)


def test_linear_record_follows_the_small_signal_gain(parameters):
    out = channel.records(parameters, [5e-3])
    amplitude = channel.harmonic_amplitudes(out[0], channel.RECORD_PERIODS)[0]
    assert amplitude == pytest.approx(5e-3 * channel.channel_gain(parameters, 25.5)[0], rel=2e-3)
    assert channel.thd_db(out[0], channel.RECORD_PERIODS) < -80


def test_compressed_unit_distorts(parameters):
    parameters = copy.deepcopy(parameters)
    x = np.linspace(-0.4, 0.4, 161)
    for unit in parameters["units"].values():
        unit["curve_vd_v"] = list(x)
        unit["curve_i_a"] = list(unit["g_s"] * 0.1 * np.tanh(x / 0.1))
    thd = [channel.thd_db(record, channel.RECORD_PERIODS) for record in channel.records(parameters, [2e-3, 8e-3])]
    # third-order distortion rises 12 dB for 4 times the amplitude
    assert thd[1] - thd[0] == pytest.approx(24.0, abs=1.5)


# ---- parameter file

def test_parameter_file_loads(parameters):
    assert parameters["units"]["integrator"]["g_s"] == 1e-07


def test_missing_key_fails(tmp_path):
    with pytest.raises(channel.ModelError, match="r_highpass_ohm"):
        channel.load_parameters(os.path.join(CASES, "model_missing_key.json"))
    p = json.load(open(os.path.join(CASES, "model_parameters.json")))
    del p["units"]["integrator"]["g_out_s"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(p))
    with pytest.raises(channel.ModelError, match="g_out_s"):
        channel.load_parameters(str(path))


def test_garbled_file_fails():
    with pytest.raises(channel.ModelError):
        channel.load_parameters(os.path.join(CASES, "model_garbled.json"))


def test_missing_file_fails():
    with pytest.raises(channel.ModelError):
        channel.load_parameters(os.path.join(CASES, "no_such_parameters.json"))


def test_value_that_is_not_a_number_fails(tmp_path):
    parameters = json.load(open(os.path.join(CASES, "model_parameters.json")))
    parameters["capacitance_f"]["c1"] = "10p"
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(channel.ModelError, match="c1"):
        channel.load_parameters(str(path))


def test_search_stage_needs_no_integrator(tmp_path):
    parameters = json.load(open(os.path.join(CASES, "model_parameters.json")))
    del parameters["units"]["integrator"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    channel.load_parameters(str(path), units=("na", "nb", "search"))
    with pytest.raises(channel.ModelError, match="integrator"):
        channel.load_parameters(str(path))


# ---- bench: netlist capacitances

def test_spice_numbers():
    assert bench.spice_number("57.7u") == pytest.approx(57.7e-6)
    assert bench.spice_number("10f") == pytest.approx(10e-15)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("1.96062e-15") == pytest.approx(1.96062e-15)
    assert bench.spice_number("5") == 5.0
    with pytest.raises(bench.common.BenchError):
        bench.spice_number("ten")


def test_netlist_capacitors_by_node_pair():
    with open(os.path.join(CASES, "model_netlist.spice")) as handle:
        caps = bench.capacitors(bench.subckt_lines(handle.read(), "section"))
    values = {(57.7e-6, 57.7e-6): 5e-12, (37.5e-6, 37.5e-6): 2e-12}
    assert len(caps) == 6
    assert bench.between(caps, "y", "hp", values) == pytest.approx(10.0005e-12)
    assert bench.between(caps, "y", None, values) == pytest.approx(2.002e-12)
    assert bench.between(caps, "hp", None, values) == pytest.approx(1.5e-15)
    assert bench.mim(caps, "inn", "y", values) == pytest.approx(2e-12)
    assert bench.plain(caps, "hp") == pytest.approx(2e-15)
    with pytest.raises(bench.common.BenchError):
        bench.subckt_lines("* nothing\n", "section")
