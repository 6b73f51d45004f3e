"""Large-signal records from transients: in-band P1dB, desensitisation and two-tone IIP3."""

import math
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .measure import MeasurementError

# Every tone sits on a 40 MHz grid around 2440.000 MHz, so the 25 ns window holds whole periods
# of all of them and of every product they make.
GRID_CENTRE = 2440e6
GRID_STEP = 40e6
SETTLE = 65e-9
WINDOW = 25e-9
STOP = SETTLE + WINDOW
SOURCE_OHMS = 100.0
COVER_TOLERANCE = 1e-14
SAMPLES_PER_PERIOD = 16

# level searches
DROP_DB = 1.0
REFERENCE_BELOW_DB = 20.0
P1DB_RANGE = (-50.0, -5.0)
DESENSE_RANGE = (-50.0, 0.0)
DESENSE_TONE_DBM = -45.0
SEARCH_STEPS = 7
LEVEL_TOLERANCE_DB = 0.05
DROP_TOLERANCE_DB = 0.01
SMALLEST_DROP_DB = 1e-4

# two-tone intercept
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
LEVEL_SPAN_DB = 10.0
FLOOR_BELOW_DB = 30.0
FLOOR_MARGIN_DB = 20.0
IIP3_BELOW_P1DB_DB = 10.0
IIP3_UPPER_DBM = -40.0

DESENSE_OFFSETS = (-200e6, -80e6, -40e6, 40e6, 80e6, 200e6)
IIP3_SPACINGS = (-80e6, -40e6, 40e6, 80e6)


class RecordError(MeasurementError):
    """A record that ran but gave no figure: no bracket, a wrong slope or a product at the floor."""


def emf(dbm):
    """EMF amplitude of the fixture's source for an available power in dBm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def dbm(amplitude):
    if not amplitude > 0 or not math.isfinite(amplitude):
        raise MeasurementError(f"no power for an EMF amplitude of {amplitude}")
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHMS * 1e-3))


def on_grid(frequency):
    steps = (frequency - GRID_CENTRE) / GRID_STEP
    if not math.isfinite(steps) or frequency <= 0 or abs(steps - round(steps)) > 1e-9:
        raise MeasurementError(f"{frequency / 1e6:.6f} MHz is off the 40 MHz grid around 2440 MHz")
    return frequency


def tag(offset):
    """Figure tag of a signed offset: p40 for +40 MHz, m200 for -200 MHz."""
    megahertz = round(offset / 1e6)
    return f"{'p' if megahertz >= 0 else 'm'}{abs(megahertz)}"


def tone_amplitudes(times, values, frequencies, stop=STOP):
    """Amplitude of each grid tone over the window that ends at stop.

    Each is one DFT bin of the piecewise-linear waveform, integrated exactly between samples,
    so uneven simulator steps need no resampling.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = [on_grid(frequency) for frequency in frequencies]
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise MeasurementError("tone_amplitudes: need two equal vectors of samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("tone_amplitudes: non-finite samples")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("tone_amplitudes: the times must rise strictly")
    start = stop - WINDOW
    if times[0] > start + COVER_TOLERANCE or times[-1] < stop - COVER_TOLERANCE:
        raise MeasurementError(f"tone_amplitudes: the samples ({times[0]:.4g} to {times[-1]:.4g} s) "
                               f"do not cover the window {start:.4g} to {stop:.4g} s")

    # cut the waveform at the window edges
    inside = (times > start) & (times < stop)
    edges = np.interp([start, stop], times, values)
    t = np.concatenate([[start], times[inside], [stop]])
    v = np.concatenate([[edges[0]], values[inside], [edges[1]]])
    step = np.diff(t)
    coarsest = 1 / (SAMPLES_PER_PERIOD * max(frequencies))
    if np.max(step) > coarsest:
        raise MeasurementError(f"tone_amplitudes: a {np.max(step):.3g} s step in the window, "
                               f"coarser than {coarsest:.3g} s")

    found = []
    for frequency in frequencies:
        omega = 2 * np.pi * frequency
        turn = np.exp(-1j * omega * (t - start))
        head, tail = turn[:-1], turn[1:]
        part = (v[:-1] * head - v[1:] * tail) / (1j * omega)
        part += np.diff(v) * (head - tail) / (step * (1j * omega) ** 2)
        found.append(2 * abs(np.sum(part)) / WINDOW)
    return np.array(found)


def drive(run, tones, stop=STOP):
    """Run a list of (frequency, EMF amplitude) tones; the samples of the differential output."""
    for frequency, amplitude in tones:
        on_grid(frequency)
        if not amplitude >= 0 or not math.isfinite(amplitude):
            raise MeasurementError(f"tone amplitude {amplitude} V")
    if stop < SETTLE + WINDOW:
        raise MeasurementError(f"a {stop * 1e9:.1f} ns run leaves under {SETTLE * 1e9:.0f} ns of settling")
    return run(list(tones), stop)


def centre_gain(run, level, tones=()):
    """Gain from the source EMF to the output at the 2440 MHz tone, with other tones beside it."""
    amplitude = emf(level)
    times, values = drive(run, [(GRID_CENTRE, amplitude), *tones])
    found = float(tone_amplitudes(times, values, [GRID_CENTRE])[0])
    if not found > 0:
        raise MeasurementError(f"no output at 2440 MHz for a {level:g} dBm tone")
    return found / amplitude


def find_drop(drop_at, low, high, target=DROP_DB, steps=SEARCH_STEPS):
    """Level between low and high (dBm) where drop_at(level) reaches target dB.

    We search a bracket on the log of the drop, which is nearly straight in dBm for a weak
    nonlinearity, and halve the kept end's value as in the Illinois method so that it cannot
    stick. At most steps levels inside the bracket are run.
    """
    def slant(drop):
        return math.log10(max(drop, SMALLEST_DROP_DB) / target)

    lower, upper = drop_at(low), drop_at(high)
    if lower >= target:
        raise RecordError(f"the gain already drops {lower:.2f} dB at {low:g} dBm")
    if upper < target:
        raise RecordError(f"the gain drops only {upper:.2f} dB at {high:g} dBm")
    below, above = slant(lower), slant(upper)
    side = 0
    for _ in range(steps):
        level = low + (high - low) * (-below) / (above - below)
        drop = drop_at(level)
        if abs(drop - target) <= DROP_TOLERANCE_DB:
            return level
        if drop < target:
            low, below = level, slant(drop)
            above = above / 2 if side < 0 else above
            side = -1
        else:
            high, above = level, slant(drop)
            below = below / 2 if side > 0 else below
            side = 1
        if high - low <= LEVEL_TOLERANCE_DB:
            return low + (high - low) * (-below) / (above - below)
    raise RecordError(f"no {target:g} dB point within {steps} steps (bracket {low:.2f} to {high:.2f} dBm)")


def p1db(run, reference=None, low=P1DB_RANGE[0], high=P1DB_RANGE[1]):
    """Input level (dBm) of the centre tone at which its gain is 1 dB under the reference gain.

    The reference comes from a run 20 dB under the bottom of the search unless given.
    """
    if reference is None:
        reference = centre_gain(run, low - REFERENCE_BELOW_DB)
    return find_drop(lambda level: 20 * math.log10(reference / centre_gain(run, level)), low, high)


def desense(run, offset, reference=None, low=DESENSE_RANGE[0], high=DESENSE_RANGE[1]):
    """Interferer level (dBm) at offset from 2440 MHz that costs a -45 dBm centre tone 1 dB."""
    if round(offset / GRID_STEP) == 0:
        raise MeasurementError("desense: the interferer lies on the centre tone")
    interferer = on_grid(GRID_CENTRE + offset)
    if reference is None:
        reference = centre_gain(run, DESENSE_TONE_DBM)

    def drop_at(level):
        gain = centre_gain(run, DESENSE_TONE_DBM, [(interferer, emf(level))])
        return 20 * math.log10(reference / gain)

    return find_drop(drop_at, low, high)


def iip3(run, spacing, gain, upper):
    """Input intercept (dBm) and slope (dB/dB) of the product on 2440 MHz of tones at
    2440 MHz + spacing and + 2 spacing, each at upper and 10 dB under it (dBm a tone).

    The product is referred to the input through gain, the centre gain of a small-signal run,
    because the filter cuts the tones and the product by different amounts.
    """
    near = on_grid(GRID_CENTRE + spacing)
    far = on_grid(GRID_CENTRE + 2 * spacing)
    if near == GRID_CENTRE:
        raise MeasurementError("iip3: the tones lie on the product")
    if not gain > 0:
        raise MeasurementError(f"iip3: centre gain {gain}")

    def product(level):
        times, values = drive(run, [(near, emf(level)), (far, emf(level))])
        return float(tone_amplitudes(times, values, [GRID_CENTRE])[0])

    levels = (upper - LEVEL_SPAN_DB, upper)
    products = [product(level) for level in levels]
    floor_level = levels[0] - FLOOR_BELOW_DB
    floor = product(floor_level)

    # Ringing left from the switch-on and the solver's relative tolerance both scale with the
    # tones, so we scale the floor up with them. A fixed floor is then overstated by 30 dB,
    # which errs on the safe side.
    for level, found in zip(levels, products):
        scaled = floor * emf(level) / emf(floor_level)
        if not found > 0 or 20 * math.log10(found / max(scaled, 1e-300)) < FLOOR_MARGIN_DB:
            raise RecordError(f"iip3: the product at {level:g} dBm ({found:.3g} V) lies within "
                              f"{FLOOR_MARGIN_DB:g} dB of the floor ({scaled:.3g} V)")
    slope = 20 * math.log10(products[1] / products[0]) / LEVEL_SPAN_DB
    if abs(slope - SLOPE) > SLOPE_TOLERANCE:
        raise RecordError(f"iip3: the product rises {slope:.2f} dB/dB, not {SLOPE:g} +- {SLOPE_TOLERANCE:g}")

    # intercept at the lower level, the nearer to small signal
    referred = dbm(products[0] / gain)
    return levels[0] + (levels[0] - referred) / 2, slope


def iip3_upper(compression):
    """Upper two-tone level: 10 dB under the measured P1dB, or a fixed level when there is none."""
    return IIP3_UPPER_DBM if compression is None else compression - IIP3_BELOW_P1DB_DB


class Counted:
    def __init__(self, run):
        self.run = run
        self.count = 0
        self.counting = threading.Lock()

    def __call__(self, tones, stop):
        with self.counting:
            self.count += 1
        return self.run(tones, stop)


def _attempt(measurement):
    """The measurement's value and None, or None and the reason it gave no figure."""
    try:
        return measurement(), None
    except RecordError as error:
        return None, str(error)


def measure_all(run, centre_hz, reasons=None, workers=1):
    """Every record as figure name -> value, with each tone's offset from the model's centre.

    A record that ran but gave no figure is None, and its reason goes into reasons when given.
    A broken waveform or a simulator failure is not caught. With two workers, two records run
    at a time, so run must be safe to call from two threads; the figures are the same.
    """
    if not centre_hz > 0 or not math.isfinite(centre_hz):
        raise MeasurementError(f"measure_all: centre {centre_hz}")
    reasons = {} if reasons is None else reasons
    counted = Counted(run)

    # Every job waits only on jobs submitted before it, which have started by then, so neither
    # worker can wait on a job that is still queued.
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        reference = pool.submit(centre_gain, counted, P1DB_RANGE[0] - REFERENCE_BELOW_DB)
        quiet = pool.submit(centre_gain, counted, DESENSE_TONE_DBM)
        compression = pool.submit(_attempt, lambda: p1db(counted, reference.result()))
        jobs = {"p1db_dbm": compression}
        for offset in DESENSE_OFFSETS:
            jobs[f"desense_{tag(offset)}_dbm"] = pool.submit(
                _attempt, lambda offset=offset: desense(counted, offset, quiet.result()))
        for spacing in IIP3_SPACINGS:
            jobs[f"iip3_{tag(spacing)}_dbm"] = pool.submit(_attempt, lambda spacing=spacing: iip3(
                counted, spacing, reference.result(), iip3_upper(compression.result()[0])))
        found = {name: job.result() for name, job in jobs.items()}
    finally:
        pool.shutdown(cancel_futures=True)

    # in-band compression
    figures = {"tone_offset_mhz": (GRID_CENTRE - centre_hz) / 1e6, "p1db_dbm": found["p1db_dbm"][0]}

    # desensitisation of a -45 dBm centre tone
    for offset in DESENSE_OFFSETS:
        name = f"desense_{tag(offset)}"
        figures[f"{name}_dbm"] = found[f"{name}_dbm"][0]
        figures[f"{name}_offset_mhz"] = (GRID_CENTRE + offset - centre_hz) / 1e6

    # two-tone intercepts, referred through the reference run's centre gain
    for spacing in IIP3_SPACINGS:
        name = f"iip3_{tag(spacing)}"
        figures[f"{name}_dbm"], figures[f"{name}_slope"] = found[f"{name}_dbm"][0] or (None, None)
        figures[f"{name}_near_offset_mhz"] = (GRID_CENTRE + spacing - centre_hz) / 1e6
        figures[f"{name}_far_offset_mhz"] = (GRID_CENTRE + 2 * spacing - centre_hz) / 1e6

    reasons.update({name: reason for name, (_, reason) in found.items() if reason is not None})
    figures["record_runs"] = counted.count
    return figures
