# ------------------------------------------------------------------------------
# channel.py          Channel model: corners, calibration, noise, distortion
# ------------------------------------------------------------------------------

import copy
import json
import math

import numpy as np

BOLTZMANN = 1.380649e-23

# ---- structure as designed
NA_UNITS = 20
NB_UNITS = 1
LOSSY_INPUT_UNITS = 4
LOSSY_FEEDBACK_UNITS = 1
LOSSLESS_UNITS = 1
RAMP_PERIODS = 6
CLOCK_HZ = 32768.0
CODE_BITS = 6
DAC_OFFSET_UNITS = 43

# ---- reading points
REFERENCE_HZ = 100.0
BAND_HZ = (8.0, 1000.0)
SIGNAL_HZ = 25.5
THD_LIMIT_DB = -40.0
HARMONICS = 5

# ---- records
STEPS_PER_PERIOD = 256
SETTLE_PERIODS = 1
RECORD_PERIODS = 2
NOISE_RECORDS = 8
NOISE_PERIODS = 8
RECORD_SEED = 1
AMPLITUDES_V = (1e-3, 2e-3, 5e-3, 10e-3, 15e-3, 20e-3, 30e-3, 40e-3, 60e-3, 80e-3, 100e-3)

# ---- nodes of the model: y, hp, lp and out are solved for, inp is the source and inn the reference
NODES = ("y", "hp", "lp", "out", "inp", "inn")
HP, LP, OUT, INP = 1, 2, 3, 4
GROUPS = {"y": "highpass_units", "lp": "lossy", "out": "lossless"}

UNIT_NAMES = ("na", "nb", "search", "integrator")
UNIT_KEYS = ("g_s", "g_minus_s", "b_plus_f", "b_minus_f", "g_out_s", "c_in_f", "c_couple_f", "c_out_f", "offset_v",
             "noise_white_v2hz", "noise_flicker_v2hz", "noise_exponent")
UNIT_CURVES = (("curve_vd_v", "curve_i_a"), ("output_v", "output_i_a"))
CAPACITANCES = ("c_multiplied", "c_y", "c_hp", "c1", "c2", "lp_wire", "out_wire", "out_load",
                "cr", "c_az", "vrep_node", "nout_wire", "ninm_wire", "comparator_ramp")
SCALARS = ("temperature_c", "vcal_step_v", "replica_divider", "r_highpass_ohm", "comparator_offset_v",
           "comparator_delay_s", "release_step_v", "replica_residual_v")


class ModelError(ValueError):
    pass


# ==============================================================================
# ---- parameters
# ==============================================================================

def load_parameters(path, units=UNIT_NAMES):
    """The parameter file, in which every key that the model reads must hold a number."""
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    check_parameters(parameters, units, path)
    return parameters


def check_parameters(parameters, units=UNIT_NAMES, where="parameters"):
    if not isinstance(parameters, dict):
        raise ModelError(f"{where}: not a table of parameters")
    for key in SCALARS:
        number(parameters, key, where)
    for key in CAPACITANCES:
        number(section(parameters, "capacitance_f", where), key, f"{where}: capacitance_f")
    dac = section(parameters, "dac", where)
    codes, g = series(dac, "codes", "g_s", f"{where}: dac", minimum=2)
    if len(set(codes)) != len(codes) or min(g) <= 0:
        raise ModelError(f"{where}: dac codes repeat or g is not positive")
    series(dac, "codes", "b_f", f"{where}: dac", minimum=2)
    table = section(parameters, "units", where)
    for name in units:
        unit = section(table, name, f"{where}: units")
        for key in UNIT_KEYS:
            number(unit, key, f"{where}: units.{name}")
        for x_key, y_key in UNIT_CURVES:
            x, _ = series(unit, x_key, y_key, f"{where}: units.{name}")
            if np.any(np.diff(x) <= 0):
                raise ModelError(f"{where}: units.{name}.{x_key} does not rise")
        if unit["g_s"] <= 0:
            raise ModelError(f"{where}: units.{name}.g_s is not positive")
    return parameters


def section(table, key, where):
    if not isinstance(table.get(key), dict):
        raise ModelError(f"{where}: no section {key}")
    return table[key]


def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} missing or not a number")
    return float(value)


def series(table, x_key, y_key, where, minimum=4):
    pair = []
    for key in (x_key, y_key):
        values = table.get(key)
        if not isinstance(values, list) or len(values) < minimum:
            raise ModelError(f"{where}: {key} missing or shorter than {minimum}")
        try:
            array = np.array(values, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{where}: {key} holds a value that is not a number") from None
        if not np.all(np.isfinite(array)):
            raise ModelError(f"{where}: {key} holds a value that is not a number")
        pair.append(array)
    if len(pair[0]) != len(pair[1]):
        raise ModelError(f"{where}: {x_key} and {y_key} differ in length")
    return pair


# ==============================================================================
# ---- corners
# ==============================================================================

def highpass_corner(r, gm_a, gm_b, c, g_y=0.0):
    """Corner of the multiplied CR highpass, with gm_a the whole Na group's transconductance.

    With g_y = 0 this is 1 / (2 pi R K C (1 + 1/(gm_a R))) with K = gm_a / gm_b.
    g_y is the output conductance of every unit on y.
    """
    return (gm_b + g_y) / (2 * math.pi * c * (r * (gm_a + g_y) + 1))


def integrator_pole(g, c, g_out=0.0):
    return (g + g_out) / (2 * math.pi * c)


def lossy_gain(g_in, g_feedback, g_out=0.0):
    return g_in / (g_feedback + g_out)


def pole_pair_corner(p1, p2=math.inf, reference_hz=0.0):
    """-3 dB frequency of two real poles, read against the gain at reference_hz."""
    a, b = 1 / p1 ** 2, 1 / p2 ** 2
    # ab f^4 + (a + b) f^2 = excess, solved for f^2 in a form that holds as b goes to 0
    excess = 2 * (1 + a * reference_hz ** 2) * (1 + b * reference_hz ** 2) - 1
    root = (a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * excess)
    return math.sqrt(2 * excess / root)


def crossing(magnitude, reference_hz, side, span=100.0):
    """Frequency where magnitude(f) falls 3 dB under magnitude(reference_hz), by bisection in log f."""
    level = magnitude(reference_hz) / math.sqrt(2)
    near, far = math.log(reference_hz), math.log(reference_hz * (span if side == "high" else 1 / span))
    if magnitude(math.exp(far)) >= level:
        raise ModelError(f"gain never falls 3 dB on the {side} side of {reference_hz} Hz")
    for _ in range(60):
        middle = (near + far) / 2
        if magnitude(math.exp(middle)) >= level:
            near = middle
        else:
            far = middle
    return math.exp((near + far) / 2)


# ==============================================================================
# ---- nodal model
# ==============================================================================

def placements():
    """Every group of units as (unit, inp, inm, out, count), as the channel is drawn."""
    return [
        ("na", "inp", "hp", "y", NA_UNITS),
        ("nb", "hp", "y", "y", NB_UNITS),
        ("integrator", "hp", "inn", "lp", LOSSY_INPUT_UNITS),
        ("integrator", "inn", "lp", "lp", LOSSY_FEEDBACK_UNITS),
        ("integrator", "lp", "out", "out", LOSSLESS_UNITS),
    ]


def passives(parameters):
    """Capacitors and the string as (node, node, farads or None, ohms or None)."""
    caps = parameters["capacitance_f"]
    return [
        ("y", "hp", caps["c_multiplied"], None),
        ("y", "inn", caps["c_y"], None),
        ("hp", "inn", caps["c_hp"], None),
        ("lp", "inn", caps["c1"] + caps["lp_wire"], None),
        ("out", "inn", caps["c2"] + caps["out_wire"] + caps["out_load"], None),
        ("hp", "inn", None, parameters["r_highpass_ohm"]),
    ]


def stamp(matrix, first, second, value):
    """A two-terminal admittance between two nodes."""
    a, b = NODES.index(first), NODES.index(second)
    matrix[a, a] += value
    matrix[b, b] += value
    matrix[a, b] -= value
    matrix[b, a] -= value


def node_matrices(parameters, slopes=None):
    """Conductance and capacitance matrices over NODES (Y = G + sC).

    Each unit drives its output with (g + s b+) v+ - (g- - s b-) v- and loads
    it with g_out + s c_out. Each input loads its node with c_in, of which
    c_couple goes to the other input. slopes, from the large-signal model,
    replaces g and g_out of each unit where given.
    """
    conductance = np.zeros((len(NODES), len(NODES)))
    capacitance = np.zeros((len(NODES), len(NODES)))
    for first, second, farads, ohms in passives(parameters):
        if farads is not None:
            stamp(capacitance, first, second, farads)
        if ohms is not None:
            stamp(conductance, first, second, 1 / ohms)
    for name, plus, minus, out, count in placements():
        unit = parameters["units"][name]
        g_plus, g_minus, g_out = unit["g_s"], unit["g_minus_s"], unit["g_out_s"]
        if slopes is not None:
            g_plus, g_out = slopes[name, plus, minus, out]
            g_minus = g_plus
        o, a, b = NODES.index(out), NODES.index(plus), NODES.index(minus)
        conductance[o, a] -= count * g_plus
        conductance[o, b] += count * g_minus
        conductance[o, o] += count * g_out
        capacitance[o, a] -= count * unit["b_plus_f"]
        capacitance[o, b] -= count * unit["b_minus_f"]
        capacitance[o, o] += count * unit["c_out_f"]
        for pin, other in ((a, b), (b, a)):
            capacitance[pin, pin] += count * unit["c_in_f"]
            capacitance[pin, other] -= count * unit["c_couple_f"]
    return conductance, capacitance


def admittance(parameters, freq, slopes=None):
    conductance, capacitance = node_matrices(parameters, slopes)
    s = 2j * math.pi * np.atleast_1d(np.asarray(freq, float))
    return conductance[None] + s[:, None, None] * capacitance[None]


def node_response(parameters, freq, slopes=None):
    """y, hp, lp and out per volt of inp - inn, one row a frequency."""
    matrix = admittance(parameters, freq, slopes)
    return np.linalg.solve(matrix[:, :INP, :INP], -matrix[:, :INP, INP, None])[..., 0]


def lowpass_response(parameters, freq):
    """out per volt at hp, with hp forced, as the lowpass part alone."""
    matrix = admittance(parameters, freq)
    block = slice(LP, OUT + 1)
    return np.linalg.solve(matrix[:, block, block], -matrix[:, block, HP, None])[:, OUT - LP, 0]


def channel_gain(parameters, freq):
    return np.abs(node_response(parameters, freq)[:, OUT])


def lowpass_gain(parameters, freq):
    return np.abs(lowpass_response(parameters, freq))


def reading(gain, reference_hz=REFERENCE_HZ):
    """Lowpass and highpass corners and the gain in dB, read as the response bench reads them."""
    magnitude = lambda f: float(gain(f)[0])
    figures = {"f_lp_hz": crossing(magnitude, reference_hz, "high"),
               "gain_db": 20 * math.log10(magnitude(reference_hz))}
    try:
        figures["f_hp_hz"] = crossing(magnitude, reference_hz, "low")
    except ModelError:
        figures["f_hp_hz"] = None
    return figures


def lowpass_poles(parameters):
    """Lossy and lossless poles, each from its node's own conductance and capacitance."""
    conductance, capacitance = node_matrices(parameters)
    return tuple(integrator_pole(0.0, capacitance[node, node], conductance[node, node]) for node in (LP, OUT))


def at_g(parameters, g):
    """A copy of the parameters with the integrator units' g scaled to g."""
    scaled = copy.deepcopy(parameters)
    unit = scaled["units"]["integrator"]
    unit["g_minus_s"] *= g / unit["g_s"]
    unit["g_s"] = g
    return scaled


# ==============================================================================
# ---- calibration
# ==============================================================================

def dac_fit(codes, g, k0=DAC_OFFSET_UNITS):
    """(scale, exponent, worst error %) of g = scale (k0 + code)^exponent, by least squares in log."""
    codes, g = np.asarray(codes, float), np.asarray(g, float)
    exponent, log_scale = np.polyfit(np.log(k0 + codes), np.log(g), 1)
    scale = math.exp(log_scale)
    error = 100 * np.max(np.abs(scale * (k0 + codes) ** exponent / g - 1))
    return scale, exponent, float(error)


def dac_g(fit, code, k0=DAC_OFFSET_UNITS):
    scale, exponent = fit[0], fit[1]
    return scale * (k0 + code) ** exponent


def ramp_voltage(current, g_out, capacitance, duration):
    """Ramp of a current onto a capacitor, bent by the output conductance across it."""
    if g_out <= 0:
        return current * duration / capacitance
    return current / g_out * (1 - math.exp(-g_out * duration / capacitance))


def crossing_time(current, g_out, capacitance, level):
    """Time at which that ramp reaches level, or inf where it never does."""
    if g_out <= 0:
        return level * capacitance / current
    share = level * g_out / current
    if share >= 1:
        return math.inf
    return -capacitance / g_out * math.log(1 - share)


def search(too_high, bits=CODE_BITS):
    """Successive approximation from mid code, clearing a trial bit where too_high(code)."""
    bit = 1 << (bits - 1)
    code = bit
    trials = []
    while bit:
        high = bool(too_high(code))
        trials.append((code, high))
        if high:
            code &= ~bit
        bit >>= 1
        code |= bit
    return code, trials


def replica_input(parameters):
    """Input that the replica's unit integrates: vs less its coupling onto caz, plus the auto-zero's residual."""
    caps, unit = parameters["capacitance_f"], parameters["units"]["search"]
    vs = parameters["vcal_step_v"] * parameters["replica_divider"]
    # the vs step reaches caz through the pair's gates and tail
    share = unit["c_couple_f"] / (caps["c_az"] + unit["c_in_f"] + caps["ninm_wire"])
    residual = parameters["replica_residual_v"]
    return vs * (1 - share) + residual, share, residual


def replica_current(parameters, g):
    """Unit current over the ramp at small-signal g, with the search unit's compression at that input."""
    unit = parameters["units"]["search"]
    v_in, _, _ = replica_input(parameters)
    curve = Curve(unit["curve_vd_v"], unit["curve_i_a"])
    zero = curve.zero()
    current, _ = curve(np.array([zero + v_in]))
    _, slope = curve(np.array([zero]))
    compression = float(current[0]) / (v_in * float(slope[0]))
    return g * v_in * compression


def replica_capacitance(parameters):
    """vrep's capacitance over the ramp: the node in reset, the comparator's input, the unit's output."""
    caps = parameters["capacitance_f"]
    return caps["vrep_node"] + caps["comparator_ramp"] + parameters["units"]["search"]["c_out_f"] + caps["nout_wire"]


def replica_lag(parameters, code):
    """Lag of the search unit's current behind the vs step at a code, -b/g from the DAC's codes.

    A step of v into a transconductance g + j omega b delivers g v t + b v of
    charge once its poles have settled, so the ramp runs -b/g late.
    """
    dac = parameters["dac"]
    lag = -np.asarray(dac["b_f"], float) / np.asarray(dac["g_s"], float)
    return float(np.interp(code, dac["codes"], lag))


def replica_ramp(parameters, g, lag_s=0.0, at_s=RAMP_PERIODS / CLOCK_HZ):
    """vrep - inn at_s after the reset's release, for a unit of small-signal g whose current lags by lag_s."""
    g_out = parameters["units"]["search"]["g_out_s"]
    ramp = ramp_voltage(replica_current(parameters, g), g_out, replica_capacitance(parameters), at_s - lag_s)
    return parameters["release_step_v"] + ramp


def trial_too_high(parameters, g, code):
    """The comparator's decision: its preamplifier passes vrep on later by its delay."""
    at_s = RAMP_PERIODS / CLOCK_HZ - parameters["comparator_delay_s"]
    threshold = parameters["vcal_step_v"] + parameters["comparator_offset_v"]
    return bool(replica_ramp(parameters, g, replica_lag(parameters, code), at_s) > threshold)


def replica_at(parameters, fit, code):
    """vrep - inn at the strobe for the search unit at a code."""
    return replica_ramp(parameters, dac_g(fit, code), replica_lag(parameters, code))


def calibrate(parameters):
    """The search on the model's replica: code, trials and the DAC fit."""
    fit = dac_fit(parameters["dac"]["codes"], parameters["dac"]["g_s"])
    code, trials = search(lambda trial: trial_too_high(parameters, dac_g(fit, trial), trial))
    return {"code": code, "trials": trials, "fit": fit}


# ==============================================================================
# ---- noise
# ==============================================================================

def unit_noise(unit, freq):
    """Input-referred voltage density of a unit, V^2/Hz."""
    return unit["noise_white_v2hz"] + unit["noise_flicker_v2hz"] / np.asarray(freq, float) ** unit["noise_exponent"]


def fit_noise(freq, density, exponents=np.arange(0.6, 1.6001, 0.005)):
    """(white, flicker, exponent, worst error %) of white + flicker / f^exponent fitted to a density.

    For each exponent the two levels follow by linear least squares in
    relative error, and the exponent with the least squared error is kept.
    """
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if len(freq) < 4 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise density missing, short or not positive")
    best = None
    for exponent in exponents:
        basis = np.stack([1 / density, freq ** -exponent / density], axis=1)
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)
        error = (white + flicker * freq ** -exponent) / density - 1
        score = float(np.sum(error ** 2))
        if best is None or score < best[0]:
            best = (score, float(white), float(flicker), float(exponent), 100 * float(np.max(np.abs(error))))
    _, white, flicker, exponent, worst = best
    if white <= 0 or flicker < 0:
        raise ModelError("noise density does not fit white plus flicker noise")
    return white, flicker, exponent, worst


def noise_sources(parameters, freq):
    """Current densities (A^2/Hz) into each node, by source group: (node index, density)."""
    freq = np.asarray(freq, float)
    kelvin = parameters["temperature_c"] + 273.15
    groups = {}
    for name, _, _, out, count in placements():
        unit = parameters["units"][name]
        # the input-referred density times g^2 is the unit's output current noise
        density = count * unit["g_s"] ** 2 * unit_noise(unit, freq)
        node, previous = groups.get(GROUPS[out], (NODES.index(out), 0.0))
        groups[GROUPS[out]] = (node, previous + density)
    # 4kTR in series with R is 4kT/R across it
    groups["resistor"] = (HP, np.zeros_like(freq) + 4 * BOLTZMANN * kelvin / parameters["r_highpass_ohm"])
    return groups


def transimpedance(parameters, freq):
    """out per ampere injected at each of y, hp, lp and out, one row a frequency."""
    return np.linalg.inv(admittance(parameters, freq)[:, :INP, :INP])[:, OUT, :]


def sum_in_power(densities):
    """Uncorrelated sources add in power."""
    return np.sum(np.asarray(densities, float), axis=0)


def integrate(freq, density):
    return float(np.trapezoid(density, freq))


def output_noise(parameters, band=BAND_HZ, points=400):
    """RMS output noise in band, in all and by source group."""
    freq = np.geomspace(band[0], band[1], points)
    transfer = np.abs(transimpedance(parameters, freq)) ** 2
    shaped = {name: transfer[:, node] * density for name, (node, density) in noise_sources(parameters, freq).items()}
    total = sum_in_power(list(shaped.values()))
    groups = {name: math.sqrt(integrate(freq, density)) for name, density in shaped.items()}
    return math.sqrt(integrate(freq, total)), groups


# ==============================================================================
# ---- large-signal units
# ==============================================================================

class Curve:
    """A measured current against voltage, cubic Hermite between points, straight past its ends."""

    def __init__(self, x, y):
        self.x = np.asarray(x, float)
        self.y = np.asarray(y, float)
        if len(self.x) < 4 or np.any(np.diff(self.x) <= 0):
            raise ModelError("a curve needs four or more rising points")
        self.m = np.gradient(self.y, self.x)
        h = np.diff(self.x)
        y0, y1, m0, m1 = self.y[:-1], self.y[1:], self.m[:-1] * h, self.m[1:] * h
        # value = a + b t + c t^2 + d t^3 on each interval, t from 0 to 1
        self.coefficients = np.stack([y0, m0, 3 * (y1 - y0) - 2 * m0 - m1, 2 * (y0 - y1) + m0 + m1], axis=1)
        self.h = h
        self.uniform = bool(np.allclose(h, h[0], rtol=1e-6))

    def __call__(self, v):
        v = np.asarray(v, float)
        inside = np.clip(v, self.x[0], self.x[-1])
        if self.uniform:
            index = np.minimum(((inside - self.x[0]) / self.h[0]).astype(int), len(self.h) - 1)
        else:
            index = np.clip(np.searchsorted(self.x, inside) - 1, 0, len(self.h) - 1)
        t = (inside - self.x[index]) / self.h[index]
        a, b, c, d = self.coefficients[index].T
        value = a + t * (b + t * (c + t * d))
        slope = (b + t * (2 * c + t * 3 * d)) / self.h[index]
        # past either end the curve goes on along its end slope
        return value + slope * (v - inside), slope

    def zero(self):
        """Where the curve crosses zero, nearest to the middle of its span."""
        signs = np.nonzero(np.diff(np.sign(self.y)) != 0)[0]
        if not len(signs):
            raise ModelError("curve never crosses zero")
        index = signs[np.argmin(np.abs(signs - len(self.x) / 2))]
        low, high = self.x[index], self.x[index + 1]
        for _ in range(50):
            middle = (low + high) / 2
            if np.sign(self(np.array([middle]))[0][0]) == np.sign(self.y[index]):
                low = middle
            else:
                high = middle
        return (low + high) / 2


class Unit:
    """Output current against input difference and output level (against inn).

    The two sweeps add: I(vd, vo) = I(vd, 0) + I(0, vo) - I(0, 0).
    """

    def __init__(self, record):
        self.input = Curve(record["curve_vd_v"], record["curve_i_a"])
        self.output = Curve(record["output_v"], record["output_i_a"])
        self.rest = float(self.output(np.array([0.0]))[0][0])

    def __call__(self, vd, vo):
        current, gm = self.input(vd)
        level, gout = self.output(vo)
        return current + level - self.rest, gm, gout


def large_signal_units(parameters):
    return {name: Unit(parameters["units"][name]) for name in ("na", "nb", "integrator")}


def node_currents(parameters, units, x, vin):
    """Currents into y, hp, lp and out, their Jacobian and each group's slopes, for states x (B, 4)."""
    batch = len(x)
    voltage = np.concatenate([x, vin[:, None], np.zeros((batch, 1))], axis=1)
    current = np.zeros((batch, INP))
    jacobian = np.zeros((batch, INP, INP))
    slopes = {}
    groups = placements()
    # one call a unit for all of its groups
    evaluated = {}
    for name in units:
        mine = [group for group in groups if group[0] == name]
        vd = np.concatenate([voltage[:, NODES.index(plus)] - voltage[:, NODES.index(minus)]
                             for _, plus, minus, _, _ in mine])
        vo = np.concatenate([voltage[:, NODES.index(out)] for _, _, _, out, _ in mine])
        values = units[name](vd, vo)
        for index, group in enumerate(mine):
            evaluated[group] = [part[index * batch:(index + 1) * batch] for part in values]
    for group in groups:
        name, plus, minus, out, count = group
        value, gm, gout = evaluated[group]
        a, b, o = NODES.index(plus), NODES.index(minus), NODES.index(out)
        current[:, o] += count * value
        for column, sign in ((a, 1), (b, -1)):
            if column < INP:
                jacobian[:, o, column] += sign * count * gm
        jacobian[:, o, o] += count * gout
        slopes[name, plus, minus, out] = (float(gm[0]), -float(gout[0]))
    r = parameters["r_highpass_ohm"]
    current[:, HP] -= x[:, HP] / r
    jacobian[:, HP, HP] -= 1 / r
    return current, jacobian, slopes


def operating_point(parameters, units, vin_dc, iterations=60):
    """DC state of y, hp, lp and out for a DC input (B,), by Newton."""
    x = np.zeros((len(vin_dc), INP))
    for _ in range(iterations):
        current, jacobian, _ = node_currents(parameters, units, x, vin_dc)
        step = np.linalg.solve(jacobian, -current[..., None])[..., 0]
        x += np.clip(step, -0.05, 0.05)
        if np.max(np.abs(step)) < 1e-10:
            return x
    raise ModelError("the large-signal operating point did not converge")


def records(parameters, amplitudes, offset_v=0.0, steps=STEPS_PER_PERIOD, settle=SETTLE_PERIODS,
            periods=RECORD_PERIODS):
    """out against inn over the last whole periods of a 25.5 Hz sine, one record an amplitude.

    Second-order backward differences (BDF2), after one backward Euler
    step, damp the fast mode of y at this step. Every record starts from
    the DC state plus the linear steady state of its sine at that state.
    """
    units = large_signal_units(parameters)
    _, capacitance = node_matrices(parameters)
    mass, feed_through = capacitance[:INP, :INP], capacitance[:INP, INP]
    amplitude = np.asarray(amplitudes, float)
    vin_dc = np.full(len(amplitude), offset_v)
    x = operating_point(parameters, units, vin_dc)
    _, _, slopes = node_currents(parameters, units, x[:1], vin_dc[:1])
    phasor = node_response(parameters, SIGNAL_HZ, slopes)[0]
    x = x + amplitude[:, None] * phasor.imag[None, :]

    omega = 2 * math.pi * SIGNAL_HZ
    dt = 1 / (SIGNAL_HZ * steps)
    total = steps * (settle + periods)
    previous = None
    out = np.empty((steps * periods, len(amplitude)))
    for step in range(1, total + 1):
        t = step * dt
        vin = vin_dc + amplitude * math.sin(omega * t)
        # the input's own capacitive current into the nodes
        extra = -feed_through[None, :] * (amplitude * omega * math.cos(omega * t))[:, None]
        if previous is None:
            history, weight = x, 1.0
        else:
            history, weight = (4 * x - previous) / 3, 1.5
        guess = x if previous is None else 2 * x - previous
        for _ in range(10):
            current, jacobian, _ = node_currents(parameters, units, guess, vin)
            residual = weight * (guess - history) @ mass.T / dt - current - extra
            delta = np.linalg.solve(weight * mass[None] / dt - jacobian, -residual[..., None])[..., 0]
            guess = guess + delta
            if np.max(np.abs(delta)) < 1e-10:
                break
        else:
            raise ModelError(f"the record's step at {t:.6g} s did not converge")
        previous, x = x, guess
        if step > steps * settle:
            out[step - steps * settle - 1] = x[:, OUT]
    return out.T


def noise_records(parameters, count, samples, record_hz, seed=RECORD_SEED):
    """Seeded output noise records: each node's current noise through its transimpedance to out.

    Each source's spectrum is drawn with a Gaussian real and imaginary part
    of the density's variance per bin, so that a record's mean-square in a
    band is that of the density.
    """
    rng = np.random.default_rng(seed)
    freq = np.arange(samples // 2 + 1) * record_hz
    freq[0] = record_hz
    transfer = transimpedance(parameters, freq)
    rate = record_hz * samples
    out = np.zeros((count, samples))
    for index in range(count):
        spectrum = np.zeros(len(freq), complex)
        for node, density in noise_sources(parameters, freq).values():
            sigma = np.sqrt(density * samples * rate / 4)
            draw = sigma * (rng.standard_normal(len(freq)) + 1j * rng.standard_normal(len(freq)))
            spectrum += transfer[:, node] * draw
        spectrum[0] = 0
        out[index] = np.fft.irfft(spectrum, samples)
    return out


def harmonic_amplitudes(record, periods, count=HARMONICS):
    """Amplitudes of the fundamental and its harmonics in a record of whole periods."""
    record = np.asarray(record, float)
    spectrum = np.fft.rfft(record - record.mean()) * 2 / len(record)
    return np.abs(spectrum[[periods * order for order in range(1, count + 1)]])


def thd_db(record, periods, count=HARMONICS):
    amplitudes = harmonic_amplitudes(record, periods, count)
    if amplitudes[0] <= 0:
        raise ModelError("no fundamental in the record")
    return 20 * math.log10(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def band_power(record, periods, band=BAND_HZ, signal_hz=SIGNAL_HZ):
    """Mean-square of a record in band, from its spectrum of 1/(record length) bins."""
    record = np.asarray(record, float)
    spectrum = np.fft.rfft(record - record.mean()) / len(record)
    freq = np.arange(len(spectrum)) * signal_hz / periods
    inside = (freq >= band[0]) & (freq <= band[1])
    return float(np.sum(2 * np.abs(spectrum[inside]) ** 2))


def level_at(amplitudes, values, level):
    """First amplitude where values rise through level, by interpolation in log amplitude."""
    for index in range(len(values) - 1):
        if values[index] < level <= values[index + 1]:
            share = (level - values[index]) / (values[index + 1] - values[index])
            low, high = math.log(amplitudes[index]), math.log(amplitudes[index + 1])
            return math.exp(low + share * (high - low))
    raise ModelError(f"THD never rises through {level} dB over the amplitudes run")


def distortion(parameters, amplitudes=AMPLITUDES_V, offset_v=0.0, noise_count=NOISE_RECORDS):
    """THD against amplitude, the -40 dB amplitude, the records' noise and the dynamic range."""
    out = records(parameters, amplitudes, offset_v)
    thd = [thd_db(record, RECORD_PERIODS) for record in out]
    figures = {"thd_db": dict(zip(amplitudes, thd)),
               "a_thd40_v": level_at(amplitudes, thd, THD_LIMIT_DB)}
    if noise_count:
        noise = noise_records(parameters, noise_count, STEPS_PER_PERIOD * NOISE_PERIODS, SIGNAL_HZ / NOISE_PERIODS)
        power = np.mean([band_power(record, NOISE_PERIODS) for record in noise])
        gain = float(channel_gain(parameters, SIGNAL_HZ)[0])
        figures["vout_record_v"] = math.sqrt(power)
        # the input sine whose output carries the band's noise power
        figures["a_snr0_v"] = math.sqrt(2 * power) / gain
        figures["dr_db"] = 20 * math.log10(figures["a_thd40_v"] / figures["a_snr0_v"])
    return figures


# ==============================================================================
# ---- whole model
# ==============================================================================

def evaluate(parameters, distortion_records=True):
    """Every figure of the model at the corner of its parameters."""
    calibration = calibrate(parameters)
    code, fit = calibration["code"], calibration["fit"]
    units, caps = parameters["units"], parameters["capacitance_f"]
    unit, na, nb = units["integrator"], units["na"], units["nb"]
    figures = {"code": code, "dac_exponent": fit[1], "dac_fit_error_pct": fit[2],
               "dac_fit_at_code_error_pct": 100 * (dac_g(fit, code) / unit["g_s"] - 1)}

    # ---- response, with and without the highpass
    whole = reading(lambda f: channel_gain(parameters, f))
    if whole["f_hp_hz"] is None:
        raise ModelError("the channel's gain never falls 3 dB under 100 Hz")
    lowpass = reading(lambda f: lowpass_gain(parameters, f))
    figures.update({"f_lp_hz": whole["f_lp_hz"], "f_hp_hz": whole["f_hp_hz"], "gain_db": whole["gain_db"],
                    "f_lp_lowpass_hz": lowpass["f_lp_hz"], "gain_lowpass_db": lowpass["gain_db"]})
    lossy, lossless = lowpass_poles(parameters)
    outputs = (LOSSY_INPUT_UNITS + LOSSY_FEEDBACK_UNITS) * unit["g_out_s"]
    figures.update({"lossy_pole_hz": lossy, "lossless_pole_hz": lossless,
                    "f_lp_poles_hz": pole_pair_corner(lossy, lossless, REFERENCE_HZ),
                    "lossy_gain": lossy_gain(LOSSY_INPUT_UNITS * unit["g_s"],
                                             LOSSY_FEEDBACK_UNITS * unit["g_minus_s"], outputs)})
    mid_code = 1 << (CODE_BITS - 1)
    uncalibrated = at_g(parameters, unit["g_s"] * dac_g(fit, mid_code) / dac_g(fit, code))
    figures["f_lp_code32_hz"] = reading(lambda f: channel_gain(uncalibrated, f))["f_lp_hz"]
    gm_a, gm_b = NA_UNITS * na["g_s"], NB_UNITS * nb["g_s"]
    g_y = NA_UNITS * na["g_out_s"] + NB_UNITS * nb["g_out_s"]
    figures["f_hp_formula_hz"] = highpass_corner(parameters["r_highpass_ohm"], gm_a, gm_b, caps["c_multiplied"], g_y)
    figures["k_ratio"] = gm_a / gm_b

    # ---- replica at the calibrated code and the next, vrep - vcal at the strobe
    g, step = dac_g(fit, code), parameters["vcal_step_v"]
    _, share, residual = replica_input(parameters)
    capacitance = replica_capacitance(parameters)
    crossing_s = replica_lag(parameters, code) + crossing_time(
        replica_current(parameters, g), units["search"]["g_out_s"], capacitance,
        step + parameters["comparator_offset_v"] - parameters["release_step_v"])
    figures.update({"replica_mv": 1e3 * (replica_at(parameters, fit, code) - step),
                    "replica_next_mv": 1e3 * (replica_at(parameters, fit, code + 1) - step),
                    "replica_lag_us": 1e6 * replica_lag(parameters, code),
                    "replica_crossing_periods": crossing_s * CLOCK_HZ,
                    "replica_share_pct": 100 * share, "replica_residual_uv": 1e6 * residual,
                    "cp_vrep_ff": 1e15 * (capacitance - caps["cr"])})

    # ---- noise
    rms, groups = output_noise(parameters)
    figures["vout_uv"] = 1e6 * rms
    figures.update({f"vout_{name}_uv": 1e6 * value for name, value in groups.items()})

    # ---- distortion and dynamic range
    if distortion_records:
        result = distortion(parameters)
        figures.update({"thd_5mv_db": result["thd_db"][5e-3], "a_thd40_mv": 1e3 * result["a_thd40_v"],
                        "a_snr0_uv": 1e6 * result["a_snr0_v"], "vout_record_uv": 1e6 * result["vout_record_v"],
                        "dr_db": result["dr_db"]})
    return {name: float(value) for name, value in figures.items()}
