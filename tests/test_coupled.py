"""Ripple, tilt, flatness and the coupled sign test on known shapes and an ideal coupled pair."""

import math

import numpy as np
import pytest

from gustel import measure
from gustel.measure import MeasurementError

CENTRE = 2.44e9
INDUCTANCE = 3e-9
CAPACITANCE = 1 / ((2 * math.pi * CENTRE) ** 2 * INDUCTANCE)
COUPLING = 0.018
IN_PHASE = 95e-6
FLATTEST = 0.30e-3
FREQ = np.arange(2.2e9, 2.7e9, 0.5e6)


def pair(conductance, neutralizer=0.0, freq=FREQ):
    """Two equal parallel tanks with mutual admittance j k / (w L) + g_c + g_n.

    Returns |v2 / i1| for a current into tank 1, and the driving-point impedance of tank 1
    (equal to that of tank 2). The even mode sees conductance + g_c + g_n, the odd mode
    conductance - g_c - g_n.
    """
    omega = 2 * np.pi * freq
    tank = conductance + 1j * omega * CAPACITANCE + 1 / (1j * omega * INDUCTANCE)
    mutual = 1j * COUPLING / (omega * INDUCTANCE) + IN_PHASE + neutralizer
    determinant = tank ** 2 - mutual ** 2
    return np.abs(mutual / determinant), tank / determinant


def pair_tilt(conductance, neutralizer):
    magnitude, _ = pair(conductance, neutralizer)
    centre, bandwidth, _ = measure.passband(FREQ, magnitude)
    return measure.tilt(FREQ, magnitude, centre, bandwidth)


def pair_shape(conductance):
    magnitude, _ = pair(conductance, -IN_PHASE)
    centre, _, _ = measure.passband(FREQ, magnitude)
    return measure.ripple(FREQ, magnitude, centre), measure.flatness(FREQ, magnitude, centre)


# known shapes

def db_to_magnitude(gain):
    return 10 ** (gain / 20)


def test_sloped_passband():
    # 0.05 dB per MHz rising, on a grid whose steps miss the span's ends
    freq = CENTRE + np.arange(-100, 100.01, 0.7) * 1e6
    magnitude = db_to_magnitude(0.05 * (freq - CENTRE) / 1e6)
    assert measure.ripple(freq, magnitude, CENTRE) == pytest.approx(2.0, abs=1e-9)
    assert measure.ripple(freq, magnitude, CENTRE, half_span=10e6) == pytest.approx(1.0, abs=1e-9)
    assert measure.tilt(freq, magnitude, CENTRE, 60e6) == pytest.approx(-2.0, abs=1e-9)
    assert measure.tilt(freq, magnitude[::-1], CENTRE, 60e6) == pytest.approx(2.0, abs=1e-9)
    assert measure.flatness(freq, magnitude, CENTRE) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("curve", [-1, 1])
def test_rounded_peak_and_dip(curve):
    # 0.001 dB per MHz squared: 0.4 dB at +-20 MHz
    freq = CENTRE + np.arange(-100, 100.01, 0.5) * 1e6
    magnitude = db_to_magnitude(curve * 0.001 * ((freq - CENTRE) / 1e6) ** 2)
    assert measure.ripple(freq, magnitude, CENTRE) == pytest.approx(0.4, abs=1e-9)
    assert measure.flatness(freq, magnitude, CENTRE) == pytest.approx(-curve * 0.4, abs=1e-9)
    assert measure.tilt(freq, magnitude, CENTRE, 60e6) == pytest.approx(0.0, abs=1e-9)


def test_shape_measurements_reject_bad_input():
    freq = CENTRE + np.arange(-30, 30.01, 0.5) * 1e6
    magnitude = np.ones(freq.shape)
    with pytest.raises(MeasurementError):
        measure.ripple(freq, magnitude, CENTRE + 15e6)
    with pytest.raises(MeasurementError):
        measure.ripple(freq, magnitude, CENTRE, half_span=0.0)
    with pytest.raises(MeasurementError):
        measure.flatness(freq, magnitude, CENTRE - 15e6)
    with pytest.raises(MeasurementError):
        measure.tilt(freq, magnitude, CENTRE, 120e6)
    with pytest.raises(MeasurementError):
        measure.tilt(freq, magnitude, CENTRE, -60e6)
    with pytest.raises(MeasurementError):
        measure.ripple(freq, np.where(freq > CENTRE, np.nan, magnitude), CENTRE)
    with pytest.raises(MeasurementError):
        measure.ripple(freq[::-1], magnitude, CENTRE)


# ideal coupled pair

def test_neutralizer_cancels_tilt():
    assert abs(pair_tilt(FLATTEST, -IN_PHASE)) < 0.05

    # 30 uS either side of cancelling brings back about 1 dB of tilt, with opposite signs
    under = pair_tilt(FLATTEST, -IN_PHASE + 30e-6)
    over = pair_tilt(FLATTEST, -IN_PHASE - 30e-6)
    assert under == pytest.approx(-1.05, abs=0.05)
    assert over == pytest.approx(1.05, abs=0.05)
    assert abs(pair_tilt(FLATTEST, 0.0)) > 1.0


def test_flattest_q_of_the_pair():
    conductances = np.arange(0.24e-3, 0.40e-3, 0.01e-3)
    shapes = [pair_shape(conductance) for conductance in conductances]
    least = int(np.argmin([ripple for ripple, _ in shapes]))
    assert conductances[least] == pytest.approx(FLATTEST, abs=5e-6)
    assert shapes[least][0] < 0.5

    # a rounded peak at low Q code (more conductance), a dip at high
    flatness = np.array([flat for _, flat in shapes])
    assert flatness[0] < -0.5 and flatness[-1] > 0.5
    assert np.all(np.diff(flatness) > 0)
    assert abs(flatness[least]) < 0.05


@pytest.mark.parametrize("mode", ["even", "odd"])
def test_sign_test_finds_a_negative_mode(mode):
    # a 0.1 mS tank; the chosen mode nets -10 uS and the other +210 uS
    coupling = -0.11e-3 if mode == "even" else 0.11e-3
    # tank 1's impedance alone, as the trim reads it
    _, impedance = pair(0.1e-3, coupling - IN_PHASE)
    assert measure.coupled_stable(FREQ, impedance) is False

    # the same mode at +10 uS
    coupling = -0.09e-3 if mode == "even" else 0.09e-3
    _, impedance = pair(0.1e-3, coupling - IN_PHASE)
    assert measure.coupled_stable(FREQ, impedance) is True


def test_sign_test_reads_both_tanks():
    _, stable = pair(FLATTEST, -IN_PHASE)
    _, unstable = pair(0.1e-3, -0.11e-3 - IN_PHASE)
    assert measure.coupled_stable(FREQ, stable, stable) is True
    assert measure.coupled_stable(FREQ, stable, unstable) is False
    assert measure.coupled_stable(FREQ, unstable, stable) is False


def test_sign_test_rejects_bad_input():
    _, impedance = pair(FLATTEST, -IN_PHASE)
    with pytest.raises(MeasurementError):
        measure.coupled_stable(FREQ)
    with pytest.raises(MeasurementError):
        measure.coupled_stable(FREQ, impedance, None)
    with pytest.raises(MeasurementError):
        measure.coupled_stable(FREQ, np.where(FREQ > CENTRE, np.nan, impedance), impedance)
    with pytest.raises(MeasurementError):
        measure.coupled_stable(FREQ, impedance[:-1], impedance)
    with pytest.raises(MeasurementError):
        measure.coupled_stable(FREQ, impedance, ["open"] * len(FREQ))
    with pytest.raises(MeasurementError):
        measure.coupled_stable(FREQ[::-1], impedance, impedance)

    # below both modes |z| only rises, so no peak is seen
    below = FREQ[FREQ < 2.35e9]
    _, rising = pair(FLATTEST, -IN_PHASE, below)
    with pytest.raises(MeasurementError):
        measure.coupled_stable(below, rising, rising)


@pytest.mark.parametrize("centre, conductance", [(2.43e9, 0.29e-3), (2.45e9, 0.58e-3)])
def test_resonance_of_one_tank(centre, conductance):
    capacitance = 1.42e-12
    inductance = 1 / ((2 * np.pi * centre) ** 2 * capacitance)
    omega = 2 * np.pi * FREQ
    impedance = 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    found, net = measure.resonance(FREQ, impedance)
    assert found == pytest.approx(centre, abs=0.5e6)
    assert net == pytest.approx(conductance, rel=0.01)


def test_resonance_rejects_a_negative_tank():
    omega = 2 * np.pi * FREQ
    impedance = 1 / (-0.1e-3 + 1j * omega * 1.42e-12 + 1 / (1j * omega * 3e-9))
    with pytest.raises(MeasurementError):
        measure.resonance(FREQ, impedance)
