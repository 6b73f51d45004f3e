from dataclasses import replace

import pytest

from gustel.trim import Point, Trim, TrimError


def synthetic(fc, qc, unstable_from=40, zero_unstable=False):
    """A filter whose centre falls 11 MHz a frequency step and narrows 5 MHz a Q step."""
    centre = 2600.0 - 11.0 * fc + 0.3 * qc
    width = 160.0 - 5.0 * qc
    stable = qc < unstable_from and not (zero_unstable and qc == 0)
    return Point(fc, qc, centre, abs(width) if stable else max(abs(width), 30.0), stable)


def evaluator(model, seen=None):
    def evaluate(pairs):
        if seen is not None:
            seen.extend(pairs)
        return {pair: model(*pair) for pair in pairs}
    return evaluate


def test_trim_finds_known_codes():
    result = Trim(evaluator(synthetic)).run()
    # bandwidth 60 at qc 20; centre 2440 at fc (2600 + 6 - 2440) / 11 = 15.1
    assert (result.fc, result.qc) == (15, 20)
    assert result.point.centre == pytest.approx(2441.0)
    assert not result.cycled


def test_trim_skips_unstable_codes():
    # a filter that would read 60 MHz only past its first unstable code
    result = Trim(evaluator(lambda fc, qc: synthetic(fc, qc, unstable_from=15))).run()
    assert result.point.stable
    assert result.qc == 14


def test_trim_rejects_unstable_code_zero():
    with pytest.raises(TrimError):
        Trim(evaluator(lambda fc, qc: synthetic(fc, qc, zero_unstable=True) if qc == 0
                       else Point(fc, qc, 2440, 60, False))).run()


def test_each_pair_is_simulated_once():
    seen = []
    Trim(evaluator(synthetic, seen)).run()
    assert len(seen) == len(set(seen))


def cycling(fc, qc):
    """Two codes that chase each other: odd Q codes pull the centre down a little, and the
    width offset of each frequency code favours the other parity of Q code."""
    centre = 2600.0 - 10.0 * fc - (6.0 if qc % 2 else 0.0)
    width = 60.0 + 4.0 * (20 - qc) + (0.5 if fc % 2 else -2.5)
    return Point(fc, qc, centre, max(abs(width), 30.0), width > 0)


def test_trim_that_would_cycle_ends():
    trim = Trim(evaluator(cycling), passes=4)
    result = trim.run()
    assert result.passes <= 4
    assert result.cycled
    # the chosen pair is the best of its 2 x 2 neighbourhood
    near = [cycling(fc, qc) for fc in (result.fc - 1, result.fc, result.fc + 1)
            for qc in (result.qc - 1, result.qc, result.qc + 1)]
    chosen = cycling(result.fc, result.qc)
    assert trim.margin(chosen) >= max(trim.margin(point) for point in near if abs(point.fc - result.fc) <= 1
                                      and abs(point.qc - result.qc) <= 1 and (point.fc, point.qc) in trim.known) - 1e-9


@pytest.mark.parametrize("order", [0, 1])
def test_margin_picks_the_better_pair_in_both_orders(order):
    trim = Trim(evaluator(synthetic))
    good = Point(1, 1, 2442.0, 61.0, True)
    poor = Point(2, 2, 2448.0, 59.0, True)
    points = {(1, 1): good, (2, 2): poor} if order == 0 else {(2, 2): poor, (1, 1): good}
    trim.known.update({(fc, qc): points.get((fc, qc)) for fc in (1, 2) for qc in (1, 2)})
    assert trim.settle_cycle(list(points)) == (1, 1)


def test_first_unstable_code():
    trim = Trim(evaluator(synthetic))
    assert trim.first_unstable(15, 20) == 40
    assert Trim(evaluator(lambda fc, qc: synthetic(fc, qc, unstable_from=99))).first_unstable(15, 20) is None


def test_missing_points_are_not_chosen():
    def holes(fc, qc):
        return None if qc == 20 else synthetic(fc, qc)
    result = Trim(evaluator(holes)).run()
    assert result.qc in (19, 21)


def lazy(model, tested):
    """The same filter with the sign test split off, as the macro runs it."""
    def evaluate(pairs):
        return {pair: replace(model(*pair), stable=None) for pair in pairs}

    def stability(point):
        tested.append((point.fc, point.qc))
        return model(point.fc, point.qc).stable
    return evaluate, stability


@pytest.mark.parametrize("model", [synthetic, cycling, lambda fc, qc: synthetic(fc, qc, unstable_from=15)])
def test_lazy_sign_test_gives_the_same_trim(model):
    eager = Trim(evaluator(model)).run()
    tested, seen = [], []
    evaluate, stability = lazy(model, tested)
    search = Trim(lambda pairs: seen.extend(pairs) or evaluate(pairs), stability=stability)
    result = search.run()
    assert (result.fc, result.qc, result.cycled) == (eager.fc, eager.qc, eager.cycled)
    assert result.point.stable is True
    assert len(tested) == len(set(tested))
    assert len(tested) < len(seen)


def test_lazy_sign_test_finds_the_first_unstable_code():
    tested = []
    evaluate, stability = lazy(synthetic, tested)
    assert Trim(evaluate, stability=stability).first_unstable(15, 20) == 40


def test_untested_point_without_sign_test_fails():
    with pytest.raises(TrimError):
        Trim(lambda pairs: {pair: replace(synthetic(*pair), stable=None) for pair in pairs}).run()
