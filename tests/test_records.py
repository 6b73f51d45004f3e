import math

import numpy as np
import pytest

from gustel import records
from gustel.measure import MeasurementError
from gustel.records import GRID_CENTRE, WINDOW, dbm, emf

POINTS = 4096


def resonance(centre, bandwidth, peak=1.0):
    """Complex gain of a single-pole bandpass around centre."""
    return lambda f: peak / (1 + 2j * (np.asarray(f, dtype=float) - centre) / bandwidth)


def flat(f):
    return np.ones_like(np.asarray(f, dtype=float), dtype=complex)


def synthetic(shape, pre=flat, post=flat, noise=0.0, leak=0.0, seen=None):
    """A run through pre (per tone), a memoryless shape, then post (per output harmonic).

    Every tone is on the 40 MHz grid, so one 25 ns period holds the steady state exactly. It is
    filtered in the frequency domain and repeated over the run. noise adds a fixed seeded floor
    and leak a term on 2440 MHz that grows with the first tone, as ringing would.
    """
    step = WINDOW / POINTS
    period = np.arange(POINTS) * step

    def run(tones, stop):
        if seen is not None:
            seen.append(list(tones))
        x = np.zeros(POINTS)
        for frequency, amplitude in tones:
            gain = complex(pre(frequency))
            x += abs(gain) * amplitude * np.cos(2 * np.pi * frequency * period + np.angle(gain))
        spectrum = np.fft.rfft(shape(x))
        spectrum *= post(np.fft.rfftfreq(POINTS, step))
        y = np.fft.irfft(spectrum, POINTS)
        if leak and tones:
            y += leak * tones[0][1] * np.cos(2 * np.pi * GRID_CENTRE * period)
        count = int(math.ceil(stop / step)) + 1
        times = np.arange(count) * step
        values = y[np.arange(count) % POINTS]
        if noise:
            values = values + noise * np.random.default_rng(7).standard_normal(count)
        return times, values

    return run


def cubic(a1, a3):
    return lambda x: a1 * x - a3 * x ** 3


def tanh(gm, limit):
    return lambda x: limit * np.tanh(gm * x / limit)


def describing_p1db_drive():
    """Drive u of tanh(u cos) whose fundamental is 1 dB under u, by brute force."""
    theta = np.linspace(0, 2 * np.pi, 20001)[:-1]

    def ratio(u):
        return 2 * np.mean(np.tanh(u * np.cos(theta)) * np.cos(theta)) / u

    low, high = 0.01, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) > 10 ** (-1 / 20) else (low, middle)
    return (low + high) / 2


# single cubic with its intercept at -20 dBm
A1 = 4.0
IIP3_DBM = -20.0
A3 = 4 * A1 / (3 * emf(IIP3_DBM) ** 2)
PRE = resonance(2455e6, 120e6)
POST = resonance(2437.3e6, 60e6, peak=3.0)


def test_emf_matches_fixture_tone():
    from gustel.macro import TONE_EMF
    assert emf(-45) == pytest.approx(TONE_EMF, rel=1e-12)
    assert dbm(emf(-12.3)) == pytest.approx(-12.3, abs=1e-9)
    with pytest.raises(MeasurementError):
        dbm(0.0)


def test_tags_and_grid():
    assert records.tag(40e6) == "p40" and records.tag(-200e6) == "m200"
    assert records.on_grid(2440e6 - 200e6) == 2240e6
    for frequency in (2441e6, 2437.3e6, 2460e6, float("nan"), -2440e6):
        with pytest.raises(MeasurementError):
            records.on_grid(frequency)


def test_tone_amplitudes_on_uneven_samples():
    rng = np.random.default_rng(3)
    times = np.cumsum(rng.uniform(2e-12, 8e-12, 20000))
    times = times[times <= 95e-9]
    values = (0.3 * np.cos(2 * np.pi * 2440e6 * times + 0.4)
              + 0.01 * np.sin(2 * np.pi * 2480e6 * times)
              + 1e-4 * np.cos(2 * np.pi * 2520e6 * times - 1.0)
              + 0.2)
    found = records.tone_amplitudes(times, values, [2440e6, 2480e6, 2520e6, 2400e6], stop=90e-9)
    assert found[0] == pytest.approx(0.3, rel=2e-3)
    assert found[1] == pytest.approx(0.01, rel=2e-3)
    assert found[2] == pytest.approx(1e-4, rel=0.05)
    assert found[3] < 1e-5


def test_tone_amplitudes_read_only_the_window():
    times = np.arange(0, 90e-9 + 1e-12, 3e-12)
    late = times >= 65e-9
    values = np.where(late, 0.5, 1.0) * np.cos(2 * np.pi * 2440e6 * times)
    values += np.where(late, 0.0, 0.7) * np.cos(2 * np.pi * 2480e6 * times)
    found = records.tone_amplitudes(times, values, [2440e6, 2480e6])
    assert found[0] == pytest.approx(0.5, rel=1e-3)
    assert found[1] < 2e-3


def test_tone_amplitudes_rejects_bad_waveforms():
    times = np.arange(0, 90e-9 + 1e-12, 2e-12)
    values = np.cos(2 * np.pi * 2440e6 * times)
    with pytest.raises(MeasurementError, match="grid"):
        records.tone_amplitudes(times, values, [2450e6])
    with pytest.raises(MeasurementError, match="cover"):
        records.tone_amplitudes(times[times < 80e-9], values[times < 80e-9], [2440e6])
    with pytest.raises(MeasurementError, match="cover"):
        records.tone_amplitudes(times[times > 70e-9], values[times > 70e-9], [2440e6])
    broken = values.copy()
    broken[len(broken) - 100] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        records.tone_amplitudes(times, broken, [2440e6])
    with pytest.raises(MeasurementError):
        records.tone_amplitudes(times[::-1], values, [2440e6])
    with pytest.raises(MeasurementError, match="coarser"):
        records.tone_amplitudes(times[::20], values[::20], [2440e6])
    with pytest.raises(MeasurementError):
        records.tone_amplitudes([], [], [2440e6])


def test_run_off_grid_or_short_is_refused():
    run = synthetic(cubic(A1, A3))
    with pytest.raises(MeasurementError, match="grid"):
        records.drive(run, [(2441e6, emf(-45))])
    with pytest.raises(MeasurementError, match="settling"):
        records.drive(run, [(GRID_CENTRE, emf(-45))], stop=60e-9)
    with pytest.raises(MeasurementError, match="grid"):
        records.desense(run, 50e6)
    with pytest.raises(MeasurementError, match="grid"):
        records.iip3(run, 20e6, A1, -40)


def test_nan_from_the_run_fails():
    def run(tones, stop):
        times = np.arange(0, stop + 1e-12, 5e-12)
        values = np.cos(2 * np.pi * GRID_CENTRE * times)
        values[-3] = np.nan
        return times, values
    with pytest.raises(MeasurementError, match="finite"):
        records.centre_gain(run, -45)

    def silent(tones, stop):
        times = np.arange(0, stop + 1e-12, 5e-12)
        return times, np.zeros_like(times)
    with pytest.raises(MeasurementError, match="no output"):
        records.centre_gain(silent, -45)


def test_p1db_of_tanh():
    gm, limit = 2.0, 0.02
    pre = resonance(2455e6, 120e6)
    drive = describing_p1db_drive()
    expected = dbm(drive * limit / gm / abs(pre(GRID_CENTRE)))
    seen = []
    found = records.p1db(synthetic(tanh(gm, limit), pre, POST, seen=seen))
    assert found == pytest.approx(expected, abs=0.1)
    assert -50 < expected < -5
    assert len(seen) <= 3 + records.SEARCH_STEPS
    assert all(len(tones) == 1 and tones[0][0] == GRID_CENTRE for tones in seen)


def test_p1db_reference_is_twenty_db_under():
    seen = []
    records.p1db(synthetic(tanh(2.0, 0.02), seen=seen))
    assert seen[0][0][1] == pytest.approx(emf(records.P1DB_RANGE[0] - 20))


def test_p1db_out_of_range_fails():
    # compresses by 1 dB near -56 dBm, under the bottom of the search
    with pytest.raises(MeasurementError, match="already"):
        records.p1db(synthetic(tanh(2.0, 0.0005)))
    # nearly linear up to -5 dBm
    with pytest.raises(MeasurementError, match="only"):
        records.p1db(synthetic(tanh(2.0, 50.0)))


@pytest.mark.parametrize("offset", [40e6, -40e6, 200e6, -200e6])
def test_desense_of_cubic(offset):
    small = abs(PRE(GRID_CENTRE)) * emf(-45)
    cut = abs(PRE(GRID_CENTRE + offset))
    squared = (1 - 10 ** (-1 / 20)) * (A1 - 0.75 * A3 * small ** 2) / (1.5 * A3)
    expected = dbm(math.sqrt(squared) / cut)
    found = records.desense(synthetic(cubic(A1, A3), PRE, POST), offset, high=-20.0)
    assert found == pytest.approx(expected, abs=0.1)


def test_desense_sides_differ():
    # the input filter cuts the lower side more, so the upper interferer desensitises earlier
    run = synthetic(cubic(A1, A3), resonance(2500e6, 100e6), POST)
    upper = records.desense(run, 80e6, high=-20.0)
    lower = records.desense(run, -80e6, high=-20.0)
    assert lower - upper > 3


@pytest.mark.parametrize("spacing", [40e6, -40e6, 80e6, -80e6])
def test_iip3_of_cubic_through_unequal_gains(spacing):
    near, far = GRID_CENTRE + spacing, GRID_CENTRE + 2 * spacing
    squared = 4 * A1 * abs(PRE(GRID_CENTRE)) / (3 * A3 * abs(PRE(near)) ** 2 * abs(PRE(far)))
    expected = dbm(math.sqrt(squared))
    run = synthetic(cubic(A1, A3), PRE, POST)
    gain = records.centre_gain(run, -70)
    assert gain == pytest.approx(A1 * abs(PRE(GRID_CENTRE)) * abs(POST(GRID_CENTRE)), rel=1e-3)
    intercept, slope = records.iip3(run, spacing, gain, -40)
    assert intercept == pytest.approx(expected, abs=0.1)
    assert slope == pytest.approx(3.0, abs=0.01)


def test_iip3_of_cubic_with_flat_input():
    run = synthetic(cubic(A1, A3), post=POST)
    intercept, _ = records.iip3(run, 40e6, records.centre_gain(run, -70), -40)
    assert intercept == pytest.approx(IIP3_DBM, abs=0.1)


def test_iip3_fifth_order_fails_slope():
    a5 = A3 / emf(-30) ** 2
    run = synthetic(lambda x: A1 * x - a5 * x ** 5)
    with pytest.raises(MeasurementError, match="rises"):
        records.iip3(run, 40e6, A1, -40)


def test_iip3_product_at_floor_fails():
    # product of a weak cubic about 10 dB over a fixed noise bin at the lower level
    weak = A3 * 1e-4
    run = synthetic(cubic(A1, weak), noise=3e-7)
    with pytest.raises(MeasurementError, match="floor"):
        records.iip3(run, 40e6, A1, -40)
    with pytest.raises(MeasurementError, match="floor"):
        records.iip3(synthetic(cubic(A1, 0.0)), 40e6, A1, -40)


def test_iip3_floor_grows_with_the_tones():
    # leakage on 2440 MHz that scales with the tones, 10 dB under the product at -50 dBm
    product = 0.75 * A3 * emf(-50) ** 3
    leak = 10 ** (-10 / 20) * product / emf(-50)
    with pytest.raises(MeasurementError, match="floor"):
        records.iip3(synthetic(cubic(A1, A3), leak=leak), 40e6, A1, -40)
    records.iip3(synthetic(cubic(A1, A3), leak=leak / 100), 40e6, A1, -40)


def test_search_finds_level_and_limits_steps():
    calls = []

    def drop_at(level):
        calls.append(level)
        return 10 ** ((level + 30) / 10)

    assert records.find_drop(drop_at, -50, -5) == pytest.approx(-30, abs=0.05)
    assert len(calls) <= 2 + records.SEARCH_STEPS
    with pytest.raises(MeasurementError, match="within"):
        records.find_drop(lambda level: 0.5 if level < -30 else 1.5, -50, -5, steps=3)


def test_measure_all_on_tanh_filter():
    gm, limit = 2.0, 0.02
    pre = resonance(2452e6, 150e6)
    seen = []
    reasons = {}
    figures = records.measure_all(synthetic(tanh(gm, limit), pre, POST, seen=seen), 2437.3e6, reasons)

    assert reasons == {}
    assert len(seen) == figures["record_runs"] <= 80
    expected = dbm(describing_p1db_drive() * limit / gm / abs(pre(GRID_CENTRE)))
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["tone_offset_mhz"] == pytest.approx(2.7)
    assert figures["desense_p40_offset_mhz"] == pytest.approx(42.7)
    assert figures["desense_m200_offset_mhz"] == pytest.approx(-197.3)
    assert figures["iip3_m80_near_offset_mhz"] == pytest.approx(-77.3)
    assert figures["iip3_m80_far_offset_mhz"] == pytest.approx(-157.3)

    # tanh's cubic term puts the intercept at a drive of 2 limit / gm at the shape's input
    for spacing in records.IIP3_SPACINGS:
        name = f"iip3_{records.tag(spacing)}"
        near, far = GRID_CENTRE + spacing, GRID_CENTRE + 2 * spacing
        cut = abs(pre(near)) ** 2 * abs(pre(far)) / abs(pre(GRID_CENTRE))
        assert figures[f"{name}_dbm"] == pytest.approx(dbm(2 * limit / gm / math.sqrt(cut)), abs=0.5)
        assert figures[f"{name}_slope"] == pytest.approx(3.0, abs=0.3)

    # the input filter favours the upper side, so the upper interferer bites first
    for size in (40, 80, 200):
        assert figures[f"desense_p{size}_dbm"] < figures[f"desense_m{size}_dbm"]
    assert figures["desense_p40_dbm"] < figures["desense_p200_dbm"]


@pytest.mark.parametrize("workers", [1, 2])
def test_measure_all_stops_on_a_broken_run(workers):
    def run(tones, stop):
        times, values = synthetic(tanh(2.0, 0.02))(tones, stop)
        if len(tones) > 1:
            values[-1] = np.inf
        return times, values
    with pytest.raises(MeasurementError, match="finite"):
        records.measure_all(run, 2440e6, workers=workers)


def test_measure_all_reports_a_failed_record():
    # a limiter that bends with x^5 first: compression measures, the intercepts do not
    knee = emf(-25)
    reasons = {}
    figures = records.measure_all(synthetic(lambda x: A1 * x / (1 + (x / knee) ** 4) ** 0.25),
                                  2440e6, reasons)
    assert figures["p1db_dbm"] is not None
    assert figures["iip3_p40_dbm"] is None and figures["iip3_p40_slope"] is None
    assert "rises" in reasons["iip3_p40_dbm"]


def test_measure_all_on_two_workers_matches_one():
    limiter = synthetic(lambda x: A1 * x / (1 + (x / emf(-25)) ** 4) ** 0.25, PRE, POST)
    alone, shared = {}, {}
    figures = records.measure_all(limiter, 2437.3e6, alone)
    assert records.measure_all(limiter, 2437.3e6, shared, workers=2) == figures
    assert list(shared.items()) == list(alone.items()) and alone
