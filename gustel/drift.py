"""Edges and oscillation onset of a held trim, from rows of centre, bandwidth and sign test."""

import math

import numpy as np

from gustel.measure import MeasurementError

BANDWIDTH = (50.0, 70.0)
CENTRE = (2430.0, 2450.0)


def _number(value, what):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasurementError(f"{what}: {value!r} is not a number")
    if not math.isfinite(value):
        raise MeasurementError(f"{what}: {value!r} is not finite")
    return float(value)


def _check_row(row):
    try:
        centre, bandwidth, stable = row["centre"], row["bandwidth"], row["stable"]
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"row {row!r} lacks centre, bandwidth or sign test") from error
    _number(centre, "centre")
    if _number(bandwidth, "bandwidth") <= 0:
        raise MeasurementError(f"bandwidth {bandwidth!r} must be positive, the sign test carries the sign")
    if not isinstance(stable, (bool, np.bool_)):
        raise MeasurementError(f"sign test {stable!r} is not true or false")
    return row


def _check_points(points, start):
    """Rows keyed by a unique, finite x, with start among them."""
    try:
        pairs = [(_number(x, "sweep point"), _check_row(row)) for x, row in points]
    except MeasurementError:
        raise
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"points must be (x, row) pairs: {error}") from error
    start = _number(start, "start")
    xs = [x for x, _ in pairs]
    if len(set(xs)) != len(xs):
        raise MeasurementError(f"sweep points repeat: {sorted(xs)}")

    # the walk begins at the trim point, so a sweep without it would measure from the wrong place
    if start not in xs:
        raise MeasurementError(f"start {start:g} is not a sweep point")
    return pairs, start


def signed(row):
    """Bandwidth, counted negative where the sign test reports oscillation."""
    _check_row(row)
    return float(row["bandwidth"]) if row["stable"] else -float(row["bandwidth"])


def edge(points, start, direction):
    """Where, walking from start along x in direction, the held point first leaves either window.

    points is [(x, row)] in any order. Returns (x, reason) with x interpolated and reason
    "bandwidth" or "centre", or (None, None) when the last point is still inside.
    """
    if direction not in (-1, 1):
        raise MeasurementError(f"direction must be -1 or +1, not {direction!r}")
    pairs, start = _check_points(points, start)
    order = [pair for pair in pairs if (pair[0] - start) * direction >= 0]
    order.sort(key=lambda pair: abs(pair[0] - start))

    for (x0, row0), (x1, row1) in zip(order, order[1:]):
        found = []
        for name, value, window in (("bandwidth", signed, BANDWIDTH), ("centre", lambda row: row["centre"], CENTRE)):
            v0, v1 = value(row0), value(row1)
            for bound in window:
                if (v0 - bound) * (v1 - bound) < 0 or (v1 == bound and v0 != bound):
                    share = (bound - v0) / (v1 - v0)
                    found.append((x0 + share * (x1 - x0), name))
        if found:
            return min(found, key=lambda item: abs(item[0] - start))
    return None, None


def onset(points, start):
    """Temperature at which the held codes start to oscillate, walking down from start, or None."""
    pairs, start = _check_points(points, start)
    order = sorted([pair for pair in pairs if pair[0] <= start], key=lambda pair: -pair[0])

    for (x0, row0), (x1, row1) in zip(order, order[1:]):
        if row0["stable"] and not row1["stable"]:
            v0, v1 = signed(row0), signed(row1)
            return x0 + (0 - v0) / (v1 - v0) * (x1 - x0)
    return None
