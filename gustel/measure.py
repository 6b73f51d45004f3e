"""Passband, envelope and noise measurements on ngspice output."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
HALF_POWER_DB = 10 * math.log10(2)


class MeasurementError(ValueError):
    pass


def _check_sweep(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 5:
        raise MeasurementError(f"{what}: need two equal vectors of at least 5 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{what}: non-finite values")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{what}: the sweep must rise strictly")
    return x, y


def to_db(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0):
        raise MeasurementError("magnitude must be positive")
    return 20 * np.log10(magnitude)


def _crossing(x, y, level, start, step):
    """First x where y falls through level, walking from start by step."""
    index = start
    while 0 <= index + step < len(x):
        nxt = index + step
        if y[nxt] < level <= y[index]:
            share = (y[index] - level) / (y[index] - y[nxt])
            return x[index] + share * (x[nxt] - x[index])
        index = nxt
    return None


def passband(freq, magnitude):
    """Centre (midpoint of the -3 dB edges), bandwidth and peak gain of a bandpass response.

    Returns (centre, bandwidth, peak_db) in the units of freq and dB.
    """
    freq, magnitude = _check_sweep(freq, magnitude, "passband")
    gain = to_db(magnitude)
    peak = int(np.argmax(gain))
    if peak == 0 or peak == len(gain) - 1:
        raise MeasurementError("passband: the peak lies on the end of the sweep")

    # parabola through the top three points
    left, middle, right = gain[peak - 1:peak + 2]
    curve = left - 2 * middle + right
    peak_db = middle - (right - left) ** 2 / (8 * curve) if curve < 0 else middle

    level = peak_db - HALF_POWER_DB
    lower = _crossing(freq, gain, level, peak, -1)
    upper = _crossing(freq, gain, level, peak, +1)
    if lower is None or upper is None:
        raise MeasurementError("passband: a -3 dB edge lies outside the sweep")
    return (lower + upper) / 2, upper - lower, peak_db


def gain_at(freq, magnitude, at):
    """Gain in dB at one frequency, interpolated in dB."""
    freq, magnitude = _check_sweep(freq, magnitude, "gain_at")
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"gain_at: {at} lies outside the sweep")
    return float(np.interp(at, freq, to_db(magnitude)))


def rejection(freq, magnitude, centre, offset):
    """Centre gain over the gain at centre +- offset, on the worse side, in dB."""
    inside = gain_at(freq, magnitude, centre)
    worse = max(gain_at(freq, magnitude, centre - offset), gain_at(freq, magnitude, centre + offset))
    return inside - worse


def is_stable(impedance):
    """Sign test on a resonator's impedance across lp-ln at its centre.

    A net positive conductance gives a real part above zero. A net negative one shows the same
    magnitude peak in an AC analysis but its real part is negative.
    """
    impedance = complex(impedance)
    if not math.isfinite(impedance.real) or not math.isfinite(impedance.imag) or impedance == 0:
        raise MeasurementError("is_stable: no impedance")
    return impedance.real > 0


def uniform(time, signal, step):
    """Resample a transient onto a uniform grid of the given step."""
    time, signal = _check_sweep(time, signal, "uniform")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, signal)


def envelope(time, signal, frequency, per_period=32):
    """Magnitude of a sliding one-period DFT at frequency (the amplitude of a tone there).

    Returns (times, amplitude), each amplitude taken over the period that ends at its time.
    """
    if frequency <= 0:
        raise MeasurementError("envelope: frequency must be positive")
    period = 1 / frequency
    grid, sampled = uniform(time, signal, period / per_period)
    if len(grid) <= per_period:
        raise MeasurementError("envelope: the record is shorter than one period")
    turn = np.exp(-2j * np.pi * frequency * grid)
    running = np.concatenate([[0], np.cumsum(sampled * turn)])
    window = running[per_period:] - running[:-per_period]
    amplitude = 2 * np.abs(window) / per_period
    return grid[per_period - 1:], amplitude


def value_at(time, amplitude, at):
    time, amplitude = _check_sweep(time, amplitude, "value_at")
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"value_at: {at} lies outside the record")
    return float(np.interp(at, time, amplitude))


def settle_time(time, amplitude, start, settled, within_db=1.0):
    """Time from start until the amplitude stays within +-within_db of settled."""
    time, amplitude = _check_sweep(time, amplitude, "settle_time")
    if settled <= 0:
        raise MeasurementError("settle_time: settled amplitude must be positive")
    low = settled * 10 ** (-within_db / 20)
    high = settled * 10 ** (within_db / 20)
    after = time >= start
    outside = after & ((amplitude < low) | (amplitude > high))
    if not np.any(after):
        raise MeasurementError("settle_time: the record ends before start")
    if outside[-1]:
        raise MeasurementError("settle_time: the amplitude has not settled by the end of the record")
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return float(time[last + 1] - start)


def noise_figure(input_noise, resistance, temp_celsius):
    """Noise figure in dB from the input-referred noise density (V/sqrt(Hz)) of a run whose source
    resistance sat at temp_celsius.
    """
    if input_noise <= 0 or resistance <= 0 or not math.isfinite(input_noise):
        raise MeasurementError("noise_figure: need a positive noise density and resistance")
    if not temp_celsius > -273.15:
        raise MeasurementError("noise_figure: temperature below absolute zero")
    simulated = 4 * BOLTZMANN * (temp_celsius + 273.15) * resistance
    added = input_noise ** 2 - simulated
    if added < -1e-9 * simulated:
        raise MeasurementError("noise_figure: less noise than the source resistance alone")

    # the source is held at 290 K, so its simulated share is replaced by that at 290 K
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * resistance
    return 10 * math.log10(1 + max(added, 0.0) / reference)


def ripple(freq, magnitude, centre, half_span=20e6):
    """Highest minus lowest gain in dB over centre +- half_span."""
    freq, magnitude = _check_sweep(freq, magnitude, "ripple")
    low, high = centre - half_span, centre + half_span
    if not (half_span > 0 and freq[0] <= low and high <= freq[-1]):
        raise MeasurementError(f"ripple: {low} to {high} leaves the sweep")
    gain = to_db(magnitude)
    inside = gain[(freq > low) & (freq < high)]
    band = np.concatenate([inside, np.interp([low, high], freq, gain)])
    return float(band.max() - band.min())


def tilt(freq, magnitude, centre, bandwidth):
    """Gain a third of the bandwidth below the centre over that a third above, in dB."""
    if not bandwidth > 0:
        raise MeasurementError("tilt: bandwidth must be positive")
    offset = bandwidth / 3
    return gain_at(freq, magnitude, centre - offset) - gain_at(freq, magnitude, centre + offset)


def flatness(freq, magnitude, centre, half_span=20e6):
    """Centre gain over the mean gain at centre +- half_span, in dB.

    A single rounded peak reads positive and a double hump with a dip in the middle negative.
    """
    if not half_span > 0:
        raise MeasurementError("flatness: half span must be positive")
    sides = gain_at(freq, magnitude, centre - half_span) + gain_at(freq, magnitude, centre + half_span)
    return gain_at(freq, magnitude, centre) - sides / 2


def _peaks(freq, impedance, what):
    """Interior local maxima of |impedance|; the largest must not sit on an end of the sweep."""
    if impedance is None:
        raise MeasurementError(f"{what}: no impedance")
    try:
        impedance = np.asarray(impedance, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what}: not a complex vector") from None
    if not np.all(np.isfinite(impedance)):
        raise MeasurementError(f"{what}: non-finite values")
    freq, size = _check_sweep(freq, np.abs(impedance), what)
    largest = int(np.argmax(size))
    if largest == 0 or largest == len(size) - 1:
        raise MeasurementError(f"{what}: the largest peak lies on the end of the sweep")
    middle = size[1:-1]
    return impedance, np.nonzero((middle > size[:-2]) & (middle >= size[2:]))[0] + 1


def resonance(freq, impedance):
    """Resonance of one tank from its driving-point impedance: the frequency of the largest
    |z|, refined by a parabola through the top three points, and the net conductance 1 / Re(z)
    there."""
    impedance, _ = _peaks(freq, impedance, "resonance")
    freq = np.asarray(freq, dtype=float)
    size = np.abs(impedance)
    peak = int(np.argmax(size))
    left, middle, right = size[peak - 1:peak + 2]
    curve = left - 2 * middle + right
    shift = 0.5 * (left - right) / curve if curve < 0 else 0.0
    centre = freq[peak] + shift * (freq[peak + 1] - freq[peak])
    real = float(np.interp(centre, freq, impedance.real))
    if real <= 0:
        raise MeasurementError("resonance: the tank's net conductance is not positive")
    return centre, 1 / real


def coupled_stable(freq, *impedances):
    """Sign test on a coupled pair from the driving-point impedance of one tank or each.

    A mode with net negative conductance still peaks in an AC analysis, but the real part of
    the tank's impedance at that peak is negative. Every peak of every tank given must read
    positive.
    """
    if not impedances:
        raise MeasurementError("coupled_stable: no impedance")
    stable = True
    for index, impedance in enumerate(impedances, 1):
        impedance, peaks = _peaks(freq, impedance, f"coupled_stable z{index}{index}")
        stable = stable and bool(np.all(impedance.real[peaks] > 0))
    return stable
