import math
import random

import pytest

from gustel import drift
from gustel.measure import MeasurementError

TEMPERATURES = [-20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 85]
CENTRE = 2440.0


def row(bandwidth, centre=CENTRE, stable=True):
    return {"centre": centre, "bandwidth": bandwidth, "stable": stable}


def linear(slope, zero, xs):
    """Rows whose signed bandwidth is slope * (x - zero), oscillating below zero."""
    rows = []
    for x in xs:
        width = slope * (x - zero)
        rows.append((x, row(abs(width), stable=width > 0)))
    return rows


# 60 MHz at 27 C and 1.5 MHz/K, so 50 MHz at 20.333 C and 70 MHz at 33.667 C
HELD = linear(1.5, 27 - 60 / 1.5, TEMPERATURES)


# edges

def test_edges_of_linear_bandwidth():
    assert drift.edge(HELD, 27, -1) == (pytest.approx(27 - 10 / 1.5, abs=1e-9), "bandwidth")
    assert drift.edge(HELD, 27, +1) == (pytest.approx(27 + 10 / 1.5, abs=1e-9), "bandwidth")


@pytest.mark.parametrize("arrange", ["reversed", "shuffled"])
def test_edges_do_not_depend_on_point_order(arrange):
    points = HELD[::-1] if arrange == "reversed" else random.Random(3).sample(HELD, len(HELD))
    assert drift.edge(points, 27, -1) == drift.edge(HELD, 27, -1)
    assert drift.edge(points, 27, +1) == drift.edge(HELD, 27, +1)


def test_supply_edges():
    # -95 MHz/V about 60 MHz at 1.20 V, on the three supply points of the drift bench
    points = [(vdd, row(60 - 95 * (vdd - 1.20))) for vdd in (1.08, 1.20, 1.32)]
    assert drift.edge(points, 1.20, -1) == (pytest.approx(1.20 - 10 / 95, abs=1e-12), "bandwidth")
    assert drift.edge(points, 1.20, +1) == (pytest.approx(1.20 + 10 / 95, abs=1e-12), "bandwidth")


def test_edge_counts_oscillating_width_as_negative():
    # the 10 C point is 60 MHz wide but oscillates, so the window is left between 20 and 10 C
    points = [(10, row(60, stable=False)), (20, row(58)), (27, row(60))]
    assert drift.edge(points, 27, -1) == (pytest.approx(20 - 10 * 8 / 118, abs=1e-9), "bandwidth")


@pytest.mark.parametrize("first", ["centre", "bandwidth"])
def test_edge_takes_the_nearer_window(first):
    # both windows are left between 30 and 40 C, at 35 C and 38 C
    centre_at, width_at = (35, 38) if first == "centre" else (38, 35)
    points = [
        (27, row(60)),
        (30, row(60)),
        (40, row(60 + 10 * 10 / (width_at - 30), centre=CENTRE + 10 * 10 / (centre_at - 30))),
    ]
    assert drift.edge(points, 27, +1) == (pytest.approx(min(centre_at, width_at), abs=1e-9), first)


def test_edge_of_centre_below_window():
    points = [(27, row(60)), (40, row(60, centre=2426.0))]
    assert drift.edge(points, 27, +1) == (pytest.approx(27 + 13 * 10 / 14, abs=1e-9), "centre")


def test_edge_on_a_sweep_point():
    points = [(10, row(40)), (20, row(50)), (27, row(60))]
    assert drift.edge(points, 27, -1) == (20, "bandwidth")


def test_edge_beyond_the_sweep():
    points = [(x, row(60 + 0.1 * (x - 27))) for x in TEMPERATURES]
    assert drift.edge(points, 27, -1) == (None, None)
    assert drift.edge(points, 27, +1) == (None, None)


def test_edge_ignores_the_other_side():
    points = [(20, row(30)), (27, row(60)), (40, row(65))]
    assert drift.edge(points, 27, +1) == (None, None)
    assert drift.edge(points, 27, -1)[0] == pytest.approx(27 - 7 * 10 / 30, abs=1e-9)


# onset

def test_onset_of_linear_bandwidth():
    assert drift.onset(HELD, 27) == pytest.approx(-13, abs=1e-9)


@pytest.mark.parametrize("arrange", ["sorted", "reversed"])
def test_onset_takes_the_first_walking_down(arrange):
    points = [
        (-10, row(20, stable=False)),
        (0, row(10)),
        (10, row(30, stable=False)),
        (20, row(50)),
        (27, row(60)),
        (40, row(5, stable=False)),
    ]
    points = points if arrange == "sorted" else points[::-1]
    assert drift.onset(points, 27) == pytest.approx(20 - 10 * 50 / 80, abs=1e-9)


def test_onset_none_when_stable_throughout():
    points = [(x, row(5 + x + 20)) for x in TEMPERATURES]
    assert drift.onset(points, 27) is None


def test_signed():
    assert drift.signed(row(12.5)) == 12.5
    assert drift.signed(row(12.5, stable=False)) == -12.5


# bad input

def replaced(index, value):
    points = [(x, dict(item)) for x, item in HELD]
    points[index] = value
    return points


GARBLED = {
    "no points": [],
    "not pairs": [(27,)],
    "unmeasured row": replaced(4, (20, {"vdd": 1.2, "temp": 20, "measured": False})),
    "no sign test": replaced(4, (20, {"centre": CENTRE, "bandwidth": 50.0})),
    "text width": replaced(4, (20, row("50.0"))),
    "nan width": replaced(4, (20, row(math.nan))),
    "negative width": replaced(4, (20, row(-50.0))),
    "text sign test": replaced(4, (20, row(50.0, stable="yes"))),
    "nan temperature": replaced(4, (math.nan, row(50.0))),
    "repeated temperature": replaced(4, (30, row(50.0))),
    "start missing": replaced(5, (26, row(60.0))),
}


@pytest.mark.parametrize("case", GARBLED)
@pytest.mark.parametrize("measurement", ["cold edge", "hot edge", "onset"])
def test_garbled_input_raises(case, measurement):
    points = GARBLED[case]
    with pytest.raises(MeasurementError):
        if measurement == "onset":
            drift.onset(points, 27)
        else:
            drift.edge(points, 27, -1 if measurement == "cold edge" else +1)


@pytest.mark.parametrize("direction", [0, 2, None])
def test_bad_direction_raises(direction):
    with pytest.raises(MeasurementError):
        drift.edge(HELD, 27, direction)


def test_missing_input_raises():
    with pytest.raises(MeasurementError):
        drift.edge(None, 27, -1)
    with pytest.raises(MeasurementError):
        drift.onset(None, 27)
    with pytest.raises(MeasurementError):
        drift.signed({"bandwidth": 50.0})
