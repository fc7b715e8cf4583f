#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py          Logvane measurements from ngspice data files
# ------------------------------------------------------------------------------
"""Corner frequency, THD, integrated noise, phase margin and worst-case picks.

Each subcommand reads an ngspice wrdata file and prints "name = number".
A missing file, a short record or a curve that never crosses its level is
an error, so that a bench that could not measure fails.
"""

import argparse
import collections
import math
import sys

import numpy as np


class MeasureError(ValueError):
    pass


# ---- data files

def read_columns(path, count):
    """Columns of a wrdata file: scale first, then the values in pairs."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < count:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"need {count} columns")
    if not np.all(np.isfinite(data[:, :count])):
        raise MeasureError(f"{path}: value that is not a number")
    return [data[:, index] for index in range(count)]


# ---- frequency response

def corner_3db(freq, gain, reference_hz, side):
    """-3 dB frequency below ("low") or above ("high") reference_hz.

    gain is a magnitude (not dB). Interpolation is in log frequency and dB.
    """
    freq = np.asarray(freq, float)
    gain_db = 20 * np.log10(np.abs(np.asarray(gain, float)))
    if not freq[0] <= reference_hz <= freq[-1]:
        raise MeasureError(f"reference {reference_hz} Hz outside the sweep")
    reference_db = np.interp(math.log10(reference_hz), np.log10(freq), gain_db)
    level = reference_db - 3.0103
    index = int(np.searchsorted(freq, reference_hz))
    if side == "high":
        candidates = range(index, len(freq) - 1)
    elif side == "low":
        candidates = range(index - 1, 0, -1)
    else:
        raise MeasureError(f"side must be low or high, not {side}")
    for point in candidates:
        near, far = (point, point + 1) if side == "high" else (point, point - 1)
        if gain_db[near] >= level > gain_db[far]:
            share = (gain_db[near] - level) / (gain_db[near] - gain_db[far])
            log_f = math.log10(freq[near]) + share * (math.log10(freq[far]) - math.log10(freq[near]))
            return 10 ** log_f
    raise MeasureError(f"gain never falls 3 dB on the {side} side")


def gain_at(freq, gain, at_hz):
    freq = np.asarray(freq, float)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz} Hz outside the sweep")
    gain_db = 20 * np.log10(np.abs(np.asarray(gain, float)))
    return float(np.interp(math.log10(at_hz), np.log10(freq), gain_db))


# ---- stability

def phase_margin(freq, loop_real, loop_imag):
    """Phase margin in degrees of a negative-feedback loop gain T.

    T is the return ratio: its phase at the lowest frequency lies within 135
    degrees of zero (0 for a finite-gain loop, -90 for an integrator loop,
    +90 for a loop through a capacitor). The margin is 180 degrees plus T's
    phase, unwrapped from the lowest frequency, where |T| last falls through 1.
    """
    loop = np.asarray(loop_real, float) + 1j * np.asarray(loop_imag, float)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 135:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at the lowest frequency: positive feedback")
    crossings = [point for point in range(len(freq) - 1)
                 if magnitude[point] >= 1 > magnitude[point + 1]]
    if not crossings:
        raise MeasureError("loop gain never falls through 1")
    point = crossings[-1]
    low, high = math.log10(magnitude[point]), math.log10(magnitude[point + 1])
    share = low / (low - high)
    return 180.0 + phase[point] + share * (phase[point + 1] - phase[point])


# ---- distortion

# Time constants that the decaying term's search covers, in spans of the
# window, and the points of its coarse grid
DECAY_SPANS  = (0.01, 10.0)
DECAY_GRID   = 41
GOLDEN_STEPS = 40

DecayFit = collections.namedtuple("DecayFit", "amplitudes decay_v tau_s")


def record(time, value, repeats):
    """A record's time and value as arrays; time may repeat a point only where repeats is set."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError(f"time of shape {time.shape} and value of shape {value.shape} are not one record")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("value that is not a number")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasureError("time falls between two points")
    if not repeats and np.any(steps == 0):
        raise MeasureError("time does not rise at every point")
    return time, value


def window(time, value, fundamental_hz, periods, count=5):
    """The last whole periods of a record on a uniform grid, as time from its start and values."""
    time, value = record(time, value, repeats=True)
    if not fundamental_hz > 0 or periods < 1 or periods != int(periods) or count < 1:
        raise MeasureError(f"{periods} periods of {fundamental_hz} Hz to the harmonic {count}")
    periods = int(periods)
    span = periods / fundamental_hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")
    samples = 64 * periods * (count + 1)
    offset = span * np.arange(samples) / samples
    return offset, np.interp(time[-1] - span + offset, time, value)


def decay_fit(time, value, fundamental_hz, periods, count=5):
    """The harmonics of the last whole periods, fitted beside one decaying term.

    A constant, an exponential and the fundamental with its harmonics are
    fitted by least squares. The exponential's time constant is the one
    whose fit leaves the least residual, found on a coarse grid and then by
    golden section. Returns the amplitudes, the decaying term at the
    window's start in V and its time constant in s.
    """
    offset, uniform = window(time, value, fundamental_hz, periods, count)
    span = periods / fundamental_hz
    phase = 2 * np.pi * fundamental_hz * np.outer(offset, np.arange(1, count + 1))
    fixed = np.column_stack([np.ones_like(offset), np.cos(phase), np.sin(phase)])

    def solve(log_tau):
        basis = np.column_stack([fixed, np.exp(-offset / math.exp(log_tau))])
        coefficients = np.linalg.lstsq(basis, uniform, rcond=None)[0]
        residual = uniform - basis @ coefficients
        return float(residual @ residual), coefficients

    # coarse grid
    grid = np.log(span * np.geomspace(*DECAY_SPANS, DECAY_GRID))
    best = int(np.argmin([solve(log_tau)[0] for log_tau in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]

    # golden section between the best point's neighbours
    share = (math.sqrt(5) - 1) / 2
    for _ in range(GOLDEN_STEPS):
        left, right = high - share * (high - low), low + share * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    log_tau = (low + high) / 2
    coefficients = solve(log_tau)[1]
    amplitudes = np.hypot(coefficients[1:count + 1], coefficients[count + 1:2 * count + 1])
    return DecayFit([float(a) for a in amplitudes], float(coefficients[-1]), math.exp(log_tau))


def harmonics(time, value, fundamental_hz, periods, count=5, decaying=False):
    """Amplitudes of the fundamental and its harmonics over the last whole periods.

    Without decaying, only the mean is taken out before the FFT. With it,
    they come from decay_fit.
    """
    if decaying:
        return decay_fit(time, value, fundamental_hz, periods, count).amplitudes
    _, uniform = window(time, value, fundamental_hz, periods, count)
    spectrum = np.fft.rfft(uniform - uniform.mean()) * 2 / len(uniform)
    return [float(abs(spectrum[int(periods) * order])) for order in range(1, count + 1)]


def thd_from(amplitudes):
    """THD in dB from the fundamental's amplitude and its harmonics'."""
    if not amplitudes[0] > 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0])


def thd_db(time, value, fundamental_hz, periods, count=5):
    """THD of the last whole periods with a decaying term fitted out beside the harmonics."""
    return thd_from(harmonics(time, value, fundamental_hz, periods, count, decaying=True))


# ---- noise

def integrated_noise(freq, density, low_hz, high_hz):
    """RMS of a noise density (V/sqrt(Hz)) integrated from low_hz to high_hz."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if freq[0] > low_hz * (1 + 1e-6) or freq[-1] < high_hz * (1 - 1e-6):
        raise MeasureError(f"sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz misses the band")
    grid = np.geomspace(low_hz, high_hz, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density ** 2)))
    return math.sqrt(np.trapezoid(power, grid))


# ---- worst case

def worst(values, sense):
    """The worst of several figures: the largest for "max" limits, else the smallest."""
    values = [float(v) for v in values]
    if not values or any(not math.isfinite(v) for v in values):
        raise MeasureError("no figures, or one that is not a number")
    return max(values) if sense == "max" else min(values)


def figures_found(path, names):
    """Values printed as "name = number" in a log, for those of names that are there.

    A line naming one of them with no number after it is an error; the last
    line of a name counts.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}: unparsed line {line!r}") from None
    return found


def figures_in(path, names):
    """Values printed as "name = number" in a log, by name; each must be there."""
    found = figures_found(path, names)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


# ---- operating points

def operating_point_fallbacks(path):
    """Operating points in an ngspice log that only the transient fallback found.

    ngspice tries a transient ramp when Newton, gmin and source stepping all
    fail, and goes on with whatever state the ramp reached, which need not be
    the DC solution. A log without any analysis is an error too.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if "Doing analysis" not in text:
        raise MeasureError(f"{path}: no analysis in the log")
    return text.count("Transient op started")


# ---- settling

SETTLING_POINTS = 64


def settling_time(time, value, fundamental_hz, start_s, tolerance=0.01, periods=2):
    """Time after start_s from which the fundamental's amplitude stays within tolerance of its final value.

    The record from start_s on is put on a grid of 64 points a period whose
    last point lies one step before the record's end, and the amplitude is
    read over every window of one period on that grid. The final value is
    the amplitude over the record's last periods. A record whose last window
    lies outside the tolerance, or whose last two windows one period apart
    differ by more than it, has not settled within the record, which is an
    error.
    """
    time, value = record(time, value, repeats=False)
    if not (fundamental_hz > 0 and 0 < tolerance < 1 and periods >= 1 and periods == int(periods)):
        raise MeasureError(f"{periods} periods of {fundamental_hz} Hz within {tolerance}")
    points, periods = SETTLING_POINTS, int(periods)
    period = 1 / fundamental_hz
    step = period / points
    count = int(math.floor((time[-1] - start_s) / step + 1e-9))
    if start_s < time[0] or count < (periods + 1) * points:
        raise MeasureError(f"record from {start_s:.4g} to {time[-1]:.4g} s is shorter than "
                           f"{periods + 1} periods after its start")

    # one-period windows by running sums of the value against the fundamental's phasor
    grid = time[-1] - step * np.arange(count, 0, -1)
    phasor = np.interp(grid, time, value) * np.exp(-2j * np.pi * fundamental_hz * grid)
    total = np.concatenate([[0], np.cumsum(phasor)])
    amplitude = 2 / points * np.abs(total[points:] - total[:-points])
    final = 2 / (points * periods) * abs(total[-1] - total[-1 - points * periods])
    if not final > 0:
        raise MeasureError("no fundamental")

    # The time of a window is its end, so the output has been within the
    # tolerance over the whole period before the time returned.
    ends = grid[:len(amplitude)] + period
    outside = np.abs(amplitude - final) > tolerance * final
    if outside[-1] or abs(amplitude[-1] - amplitude[-1 - points]) > tolerance * final:
        raise MeasureError(f"amplitude not settled within {tolerance:.3g} of {final:.4g} "
                           f"by the record's end at {time[-1]:.4g} s")
    late = np.flatnonzero(outside)
    first = late[-1] + 1 if len(late) else 0
    return float(ends[first] - start_s)


# ---- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    response = commands.add_parser("response", help="wrdata of one complex gain: freq re im")
    response.add_argument("file")
    response.add_argument("--reference", type=float, default=100.0)
    response.add_argument("--prefix", default="")

    margin = commands.add_parser("pm", help="wrdata of a loop gain: freq re im")
    margin.add_argument("file")
    margin.add_argument("--name", default="pm_deg")

    distortion = commands.add_parser("thd", help="wrdata of a transient: time value")
    distortion.add_argument("file")
    distortion.add_argument("--f0", type=float, required=True)
    distortion.add_argument("--periods", type=int, default=4)
    distortion.add_argument("--name", default="thd_db")

    noise = commands.add_parser("noise", help="wrdata of an output noise density: freq value")
    noise.add_argument("file")
    noise.add_argument("--low", type=float, default=8.0)
    noise.add_argument("--high", type=float, default=1000.0)
    noise.add_argument("--name", default="vout_uv")

    pick = commands.add_parser("worst", help="the worst of figures printed in a log")
    pick.add_argument("file")
    pick.add_argument("--names", nargs="+", required=True)
    pick.add_argument("--sense", choices=["max", "min"], required=True)
    pick.add_argument("--name", required=True)

    operating = commands.add_parser("op-check", help="an ngspice log: no transient fallback")
    operating.add_argument("file")

    args = parser.parse_args(argv)
    try:
        if args.command == "response":
            freq, real, imag = read_columns(args.file, 3)
            gain = np.hypot(real, imag)
            print(f"{args.prefix}f_lp_hz = {corner_3db(freq, gain, args.reference, 'high'):.6g}")
            print(f"{args.prefix}f_hp_hz = {corner_3db(freq, gain, args.reference, 'low'):.6g}")
            print(f"{args.prefix}gain_db = {gain_at(freq, gain, args.reference):.6g}")
        elif args.command == "pm":
            freq, real, imag = read_columns(args.file, 3)
            print(f"{args.name} = {phase_margin(freq, real, imag):.6g}")
        elif args.command == "thd":
            time, value = read_columns(args.file, 2)
            print(f"{args.name} = {thd_db(time, value, args.f0, args.periods):.6g}")
        elif args.command == "noise":
            freq, density = read_columns(args.file, 2)
            print(f"{args.name} = {1e6 * integrated_noise(freq, density, args.low, args.high):.6g}")
        elif args.command == "worst":
            values = figures_in(args.file, args.names)
            print(f"{args.name} = {worst(values, args.sense):.6g}")
        elif args.command == "op-check":
            count = operating_point_fallbacks(args.file)
            if count:
                raise MeasureError(f"{args.file}: {count} operating points found only by the transient fallback")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

