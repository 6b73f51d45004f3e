import math

import numpy as np
import pytest

from gustel import measure
from gustel.measure import MeasurementError


def resonator(freq, centre, quality, peak=1.0):
    """Magnitude of a parallel RLC, normalised to its peak."""
    detune = quality * (freq / centre - centre / freq)
    return peak / np.sqrt(1 + detune ** 2)


def test_passband_of_known_resonator():
    freq = np.arange(2.0e9, 2.9e9, 1e6)
    centre, bandwidth, peak = measure.passband(freq, resonator(freq, 2.44e9, 40, peak=4.0))
    # for a parallel RLC the -3 dB edges sit at f0 (sqrt(1 + 1/4Q^2) -+ 1/2Q)
    assert bandwidth == pytest.approx(2.44e9 / 40, rel=2e-3)
    assert centre == pytest.approx(2.44e9 * math.sqrt(1 + 1 / (4 * 40 ** 2)), rel=1e-4)
    assert peak == pytest.approx(20 * math.log10(4.0), abs=0.01)


def test_passband_centre_is_midpoint_not_peak():
    freq = np.arange(2.0e9, 2.9e9, 1e6)
    # a flat-topped lopsided response: edges at 2.40 and 2.50 GHz, peak near the lower edge
    magnitude = np.where((freq >= 2.40e9) & (freq <= 2.50e9), 1.0, 0.1)
    magnitude = magnitude * (1 + 0.01 * (freq < 2.42e9))
    centre, bandwidth, _ = measure.passband(freq, magnitude)
    assert centre == pytest.approx(2.45e9, rel=1e-3)
    assert bandwidth == pytest.approx(0.10e9, rel=0.03)


def test_passband_rejects_bad_input():
    freq = np.arange(2.0e9, 2.9e9, 1e6)
    good = resonator(freq, 2.44e9, 40)
    with pytest.raises(MeasurementError):
        measure.passband(freq[::-1], good)
    with pytest.raises(MeasurementError):
        measure.passband(freq, np.where(freq > 2.5e9, np.nan, good))
    with pytest.raises(MeasurementError):
        measure.passband(freq[:3], good[:3])
    with pytest.raises(MeasurementError):
        measure.passband(freq, resonator(freq, 2.95e9, 40))
    with pytest.raises(MeasurementError):
        measure.passband(freq, resonator(freq, 2.44e9, 2))
    with pytest.raises(MeasurementError):
        measure.passband([], [])


@pytest.mark.parametrize("worse", ["low", "high"])
def test_rejection_takes_the_worse_side(worse):
    freq = np.arange(2.0e9, 2.9e9, 1e6)
    magnitude = np.full(freq.shape, 0.01)
    magnitude[np.abs(freq - 2.44e9) < 1e6] = 1.0
    low = np.abs(freq - 2.24e9) < 1e6
    high = np.abs(freq - 2.64e9) < 1e6
    magnitude[low] = 0.2 if worse == "low" else 0.1
    magnitude[high] = 0.1 if worse == "low" else 0.2
    assert measure.rejection(freq, magnitude, 2.44e9, 0.2e9) == pytest.approx(20 * math.log10(5), abs=0.01)


def test_gain_at_outside_sweep_fails():
    freq = np.arange(2.0e9, 2.9e9, 1e6)
    with pytest.raises(MeasurementError):
        measure.gain_at(freq, resonator(freq, 2.44e9, 40), 3.0e9)


def test_sign_test():
    omega = 2 * math.pi * 2.44e9
    capacitance = 1.42e-12
    inductance = 1 / (omega ** 2 * capacitance)
    for conductance, stable in [(0.5e-3, True), (-0.5e-3, False)]:
        for detune in (0.99, 1.0, 1.01):
            w = omega * detune
            impedance = 1 / (conductance + 1j * w * capacitance + 1 / (1j * w * inductance))
            assert measure.is_stable(impedance) is stable
    with pytest.raises(MeasurementError):
        measure.is_stable(complex(math.nan, 0))


def test_envelope_of_known_tone():
    frequency = 2.44e9
    time = np.arange(0, 40e-9, 1e-12)
    amplitude = np.where(time < 20e-9, 0.3, 0.6)
    signal = amplitude * np.sin(2 * math.pi * frequency * time + 0.4)
    times, found = measure.envelope(time, signal, frequency)
    assert measure.value_at(times, found, 10e-9) == pytest.approx(0.3, rel=5e-3)
    assert measure.value_at(times, found, 30e-9) == pytest.approx(0.6, rel=5e-3)
    # the step shows within one period
    assert measure.settle_time(times, found, 20e-9, 0.6) < 1.0 / frequency


def test_envelope_ignores_a_distant_tone():
    frequency = 2.44e9
    time = np.arange(0, 20e-9, 1e-12)
    signal = 0.1 * np.sin(2 * math.pi * frequency * time) + 0.1 * np.sin(2 * math.pi * 2 * frequency * time)
    times, found = measure.envelope(time, signal, frequency)
    assert measure.value_at(times, found, 10e-9) == pytest.approx(0.1, rel=0.01)


def test_settle_time_known_answer():
    time = np.linspace(0, 200e-9, 2001)
    amplitude = 1 - np.exp(-time / 20e-9)
    # within 1 dB (0.891) after 20 ns * ln(1 / 0.109) = 44.3 ns
    assert measure.settle_time(time, amplitude, 0.0, 1.0) == pytest.approx(44.3e-9, rel=0.01)
    assert measure.settle_time(time, amplitude, 10e-9, 1.0) == pytest.approx(34.3e-9, rel=0.02)


def test_settle_time_overshoot_counts():
    time = np.linspace(0, 100e-9, 1001)
    amplitude = np.where(time < 60e-9, 1.3, 1.0)
    assert measure.settle_time(time, amplitude, 0.0, 1.0) == pytest.approx(60e-9, abs=0.2e-9)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, time / 100e-9, 0.0, 2.0)


def test_noise_figure_known_answers():
    # a noiseless filter reads 0 dB whatever the corner temperature
    for temp in (-20, 27, 85):
        source = 4 * measure.BOLTZMANN * (temp + 273.15) * 100
        assert measure.noise_figure(math.sqrt(source), 100, temp) == pytest.approx(0.0, abs=1e-9)

    # added noise of nine 290 K sources is F = 10 at any corner temperature
    reference = 4 * measure.BOLTZMANN * 290.0 * 100
    for temp in (-20, 27, 85):
        simulated = 4 * measure.BOLTZMANN * (temp + 273.15) * 100
        density = math.sqrt(simulated + 9 * reference)
        assert measure.noise_figure(density, 100, temp) == pytest.approx(10.0, abs=1e-6)

    # twice the source's noise at 85 C: F = 1 + 358.15 / 290, not 2
    source = 4 * measure.BOLTZMANN * 358.15 * 100
    assert measure.noise_figure(math.sqrt(2 * source), 100, 85) == pytest.approx(3.4928, abs=1e-3)


def test_noise_figure_rejects_bad_input():
    source = 4 * measure.BOLTZMANN * 300.15 * 100
    with pytest.raises(MeasurementError):
        measure.noise_figure(0.0, 100, 27)
    with pytest.raises(MeasurementError):
        measure.noise_figure(math.sqrt(0.9 * source), 100, 27)
    with pytest.raises(MeasurementError):
        measure.noise_figure(math.sqrt(source), 0, 27)
