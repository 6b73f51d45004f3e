from dataclasses import replace

import pytest

from gustel.trim import TrimError
from gustel.trim2 import Point2, Trim2, neutralizer_code, signed_step


def synthetic(fc, qc, nc, best_step=3, tilt_slope=-0.3, unstable_from=45):
    """A pair whose centre falls 11 MHz a frequency step, flattest at qc 30 and untilted at
    best_step; the Q code and neutralizer pull the centre too."""
    step = signed_step(nc)
    centre = 2600.0 - 11.0 * fc - 0.35 * qc + 0.4 * step
    ripple = 0.2 + 0.05 * abs(qc - 30) + 0.15 * abs(step - best_step)
    tilt = tilt_slope * (step - best_step)
    return Point2(fc, qc, nc, centre, 60.0, ripple, tilt, 0.1 * (30 - qc), qc < unstable_from)


def evaluator(model, seen=None, calls=None):
    def evaluate(triples):
        if seen is not None:
            seen.extend(triples)
        if calls is not None:
            calls.append(triples)
        return {triple: model(*triple) for triple in triples}
    return evaluate


def test_signed_neutralizer_codes():
    assert [signed_step(nc) for nc in (0, 3, 7, 8, 11, 15)] == [0, 3, 7, 0, -3, -7]
    assert [neutralizer_code(step) for step in (-7, -1, 0, 1, 7)] == [15, 9, 0, 1, 7]
    assert all(signed_step(neutralizer_code(step)) == step for step in range(-7, 8))


def test_trim_finds_known_codes():
    seen, calls = [], []
    result = Trim2(evaluator(synthetic, seen, calls)).run()
    # centre 2600 - 11 fc - 10.5 + 1.2 at qc 30 and step 3: 2436.7 at fc 14, 2447.7 at fc 13
    assert (result.fc, result.qc, result.nc) == (14, 30, 3)
    assert result.point.centre == pytest.approx(2436.7)
    assert not result.cycled
    # fc 15 at qc 0 (2435 against 2446), then one pass moves every code and the next none
    assert result.history == [(15, 0, 0), (14, 30, 3)]
    assert result.passes == 2

    assert len(seen) == len(set(seen))
    assert len(seen) < 60
    assert len(calls) < len(seen)


@pytest.mark.parametrize("tilt_slope", [-0.3, 0.3])
def test_negative_polarity_is_found(tilt_slope):
    model = lambda fc, qc, nc: synthetic(fc, qc, nc, best_step=-5, tilt_slope=tilt_slope)
    result = Trim2(evaluator(model)).run()
    # step -5 is nc3 set with magnitude 5; centre 2444.5 at fc 13, 2433.5 at fc 14
    assert (result.fc, result.qc, result.nc) == (13, 30, 13)
    assert result.point.tilt == 0.0


def test_trim_skips_unstable_codes():
    # flattest at qc 30, but every code from 25 oscillates
    model = lambda fc, qc, nc: synthetic(fc, qc, nc, unstable_from=25)
    result = Trim2(evaluator(model)).run()
    assert result.point.stable
    assert (result.fc, result.qc, result.nc) == (14, 24, 3)


def test_no_stable_code_fails():
    model = lambda fc, qc, nc: replace(synthetic(fc, qc, nc), stable=False)
    with pytest.raises(TrimError):
        Trim2(evaluator(model)).run()


def test_missing_points_are_not_chosen():
    def holes(fc, qc, nc):
        return None if qc == 30 else synthetic(fc, qc, nc)
    result = Trim2(evaluator(holes)).run()
    assert result.qc in (29, 31)
    assert result.point is not None


def test_first_unstable_code():
    trim = Trim2(evaluator(synthetic))
    assert trim.first_unstable(14, 3, 30) == 45
    assert trim.first_unstable(14, 3, 50) == 51
    never = Trim2(evaluator(lambda fc, qc, nc: synthetic(fc, qc, nc, unstable_from=99)))
    assert never.first_unstable(14, 3, 30) is None


def cycling(fc, qc, nc):
    """Three codes that chase each other. An odd Q code pulls the centre down 6 MHz and wants
    neutralizer step 2 rather than 1, and the least ripple sits at qc 20 for odd and 21 for even
    frequency codes. Frequency code 16 carries 0.3 dB more ripple, and the first unstable Q code
    is 27 - step."""
    step = signed_step(nc)
    odd = qc % 2
    centre = 2600.0 - 10.0 * fc - 6.0 * odd
    ripple = (0.3 + 0.1 * abs(qc - (20 if fc % 2 else 21)) + 0.05 * abs(step - (1 + odd))
              + (0.3 if fc == 16 else 0.0))
    tilt = 0.3 * (step - (1 + odd))
    return Point2(fc, qc, nc, centre, 60.0, ripple, tilt, 0.1 * (20.5 - qc), qc < 27 - step)


# Margins of the neighbourhood (centre, ripple and oscillation rows; the least counts):
#   fc 15, qc 20, step 1 or 2: centre 2450, so 0
#   fc 15, qc 21, step 1: 0.6, 1 - 0.45 = 0.55, (26 - 21 - 3) / 3 = 0.67, so 0.55
#   fc 15, qc 21, step 2: 0.6, 0.6, (25 - 21 - 3) / 3 = 0.33, so 0.33
#   fc 16, qc 20, step 1: 1.0, 1 - 0.7 = 0.3, 1.0, so 0.3
#   fc 16, qc 20, step 2: 1.0, 0.25, 0.67, so 0.25
#   fc 16, qc 21, step 1: 0.4, 0.35, 0.67, so 0.35
#   fc 16, qc 21, step 2: 0.4, 0.4, 0.33, so 0.33
def test_three_code_cycle_settles_on_most_margin():
    seen = []
    trim = Trim2(evaluator(cycling, seen))
    result = trim.run()
    assert result.cycled
    assert result.passes == 3
    assert result.history[1:3] == [(15, 21, 2), (16, 20, 1)]
    assert (result.fc, result.qc, result.nc) == (15, 21, 1)
    assert trim.margin(result.point) == pytest.approx(0.55)
    assert trim.margin(cycling(16, 20, 1)) == pytest.approx(0.3)
    assert trim.margin(cycling(15, 21, 2)) == pytest.approx(1 / 3)
    assert len(seen) == len(set(seen))


def test_out_of_passes_settles_on_most_margin():
    result = Trim2(evaluator(cycling), passes=2).run()
    assert not result.cycled
    assert result.passes == 2
    assert (result.fc, result.qc, result.nc) == (15, 21, 1)


def settled(centres):
    """The set picked among two stable points at fc 14, step 3 and the given centres for qc 30
    and 31, the rest of the neighbourhood unmeasurable. Ripple 0.2 and the first unstable code
    at 45 leave the centre row binding."""
    trim = Trim2(evaluator(synthetic))
    trim.known.update({(fc, qc, nc): None for fc in (14, 15) for qc in (30, 31) for nc in (3, 4)})
    for qc, centre in zip((30, 31), centres):
        trim.known[(14, qc, 3)] = Point2(14, qc, 3, centre, 60.0, 0.05, 0.0, 0.0, True)
    return trim.settle_cycle([(14, 30, 3), (14, 31, 3)])


def test_settle_takes_most_margin_in_both_orders():
    assert settled([2441.0, 2444.0]) == (14, 30, 3)
    assert settled([2444.0, 2441.0]) == (14, 31, 3)


def test_settle_ties_to_lower_qc():
    assert settled([2439.0, 2441.0]) == (14, 30, 3)


def lazy(model, tested):
    def evaluate(triples):
        return {triple: replace(model(*triple), stable=None) for triple in triples}

    def stability(point):
        tested.append(point.codes)
        return model(*point.codes).stable
    return evaluate, stability


@pytest.mark.parametrize("model", [synthetic, cycling,
                                   lambda fc, qc, nc: synthetic(fc, qc, nc, unstable_from=25)])
def test_lazy_sign_test_gives_the_same_trim(model):
    eager = Trim2(evaluator(model)).run()
    tested, seen = [], []
    evaluate, stability = lazy(model, tested)
    result = Trim2(lambda triples: seen.extend(triples) or evaluate(triples), stability=stability).run()
    assert (result.fc, result.qc, result.nc, result.cycled) == (eager.fc, eager.qc, eager.nc, eager.cycled)
    assert result.point.stable is True
    assert len(tested) == len(set(tested))
    assert len(tested) < len(seen)


def test_untested_point_without_sign_test_fails():
    with pytest.raises(TrimError):
        Trim2(lambda triples: {triple: replace(synthetic(*triple), stable=None) for triple in triples}).run()
