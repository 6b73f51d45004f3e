"""Frequency, Q and neutralizer trim search for the two-pole filter."""

from dataclasses import dataclass, field, replace
from typing import Callable

from gustel.trim import FC_CODES, QC_CODES, Trim, TrimError, _span

SIGNED_CODES = range(-7, 8)
POLARITY = 8


def signed_step(nc):
    """Neutralizer code as a signed step: nc3 is the polarity, nc[2:0] the magnitude."""
    magnitude = nc & 7
    return -magnitude if nc & POLARITY else magnitude


def neutralizer_code(step):
    return POLARITY - step if step < 0 else step


@dataclass(frozen=True)
class Point2:
    fc: int
    qc: int
    nc: int
    centre: float
    bandwidth: float
    ripple: float
    tilt: float
    flatness: float
    stable: bool

    @property
    def codes(self):
        return self.fc, self.qc, self.nc


@dataclass
class Result:
    fc: int
    qc: int
    nc: int
    point: Point2
    passes: int
    cycled: bool
    history: list


@dataclass
class Trim2:
    """Trim search over (fc, qc, nc) against an evaluator.

    evaluate(triples) takes a list of (fc, qc, nc) and returns {triple: Point2 or None}, None
    where the passband could not be measured. As with Trim, a point may leave stable as None
    for stability(point) to fill in when needed, and every triple is evaluated and tested once.
    """

    # the one-pole search's cache, first-stable walk and bisection work on any code tuple
    points = Trim.points
    first_stable = Trim.first_stable
    bracket = Trim.bracket

    evaluate: Callable
    stability: Callable = None
    centre: float = 2440.0
    centre_window: float = 10.0
    ripple_limit: float = 1.0
    margin_codes: int = 3
    passes: int = 4
    known: dict = field(default_factory=dict, init=False, repr=False)

    def is_stable(self, point):
        if point.stable is not None:
            return point.stable
        if self.stability is None:
            raise TrimError(f"no sign test for {point.codes}")
        stable = bool(self.stability(point))
        self.known[point.codes] = replace(point, stable=stable)
        return stable

    def pick(self, triples, key, what):
        found = self.points(triples)
        best = self.first_stable(found.values(), key)
        if best is None:
            raise TrimError(f"no stable {what} among {triples}")
        return best.codes

    # picks within a window

    def pick_fc(self, codes, candidates):
        _, qc, nc = codes
        return self.pick([(fc, qc, nc) for fc in candidates if fc in FC_CODES],
                         lambda point: (abs(point.centre - self.centre), point.fc), "frequency code")

    def pick_qc(self, codes, candidates):
        fc, _, nc = codes
        return self.pick([(fc, qc, nc) for qc in candidates if qc in QC_CODES],
                         lambda point: (point.ripple, point.qc), "Q code")

    def pick_nc(self, codes, candidates):
        fc, qc, _ = codes
        triples = [(fc, qc, neutralizer_code(step)) for step in candidates if step in SIGNED_CODES]
        return self.pick(triples, lambda point: (abs(point.tilt), abs(signed_step(point.nc)), point.nc),
                         "neutralizer code")

    # first picks by bisection

    def first_fc(self):
        triples = [(fc, 0, 0) for fc in FC_CODES]
        near = self.bracket(triples, lambda point: point.centre > self.centre)
        return self.pick_fc((0, 0, 0), [fc for fc, _, _ in near])

    def first_qc(self, codes):
        # an unstable code reads as below the crossing, so flatness falls along the codes
        fc, _, nc = codes
        triples = [(fc, qc, nc) for qc in QC_CODES]
        near = self.bracket(triples, lambda point: point.flatness > 0 and self.is_stable(point))
        return self.pick_qc(codes, [qc for _, qc, _ in near])

    def first_nc(self, codes):
        fc, qc, _ = codes
        triples = [(fc, qc, neutralizer_code(step)) for step in SIGNED_CODES]
        ends = self.points([triples[0], triples[-1]])
        if None in ends.values():
            near = triples
        else:
            falling = ends[triples[0]].tilt >= ends[triples[-1]].tilt
            near = self.bracket(triples, lambda point: (point.tilt > 0) == falling)
        return self.pick_nc(codes, [signed_step(nc) for _, _, nc in near])

    def one_pass(self, codes, first):
        fc, qc, nc = codes
        if first:
            codes = self.first_qc(codes)
            codes = self.first_nc(codes)
        else:
            codes = self.pick_qc(codes, range(qc - 4, qc + 5))
            step = signed_step(nc)
            codes = self.pick_nc(codes, range(step - 3, step + 4))
        return self.pick_fc(codes, range(fc - 3, fc + 4))

    def run(self):
        codes = self.first_fc()
        history = [codes]
        cycled = False
        for passes in range(1, self.passes + 1):
            new = self.one_pass(codes, first=passes == 1)
            if new == codes:
                break
            if new in history:
                cycled = True
                codes = self.settle_cycle(history[history.index(new):])
                history.append(codes)
                break
            codes = new
            history.append(codes)
        else:
            # out of passes without agreement: keep the best set near the last two
            codes = self.settle_cycle(history[-2:])
            history.append(codes)
        point = self.points([codes])[codes]
        if point is None or not self.is_stable(point):
            raise TrimError(f"trimmed set {codes} fails the sign test")
        return Result(*codes, self.known[codes], passes, cycled, history)

    # tie-break

    def margin(self, point):
        """Room to the centre, ripple and oscillation rows as a fraction of each; negative where missed."""
        rows = [(self.centre_window - abs(point.centre - self.centre)) / self.centre_window,
                (self.ripple_limit - point.ripple) / self.ripple_limit]
        # with no oscillating code up to the top the oscillation row cannot be missed
        unstable = self.first_unstable(point.fc, point.nc, point.qc)
        if unstable is not None:
            rows.append((unstable - point.qc - self.margin_codes) / self.margin_codes)
        return min(rows)

    def settle_cycle(self, sets):
        """The stable set with most margin in the 2 x 2 x 2 neighbourhood of the given sets."""
        fcs = _span([fc for fc, _, _ in sets], FC_CODES)
        qcs = _span([qc for _, qc, _ in sets], QC_CODES)
        steps = _span([signed_step(nc) for _, _, nc in sets], SIGNED_CODES)
        found = self.points([(fc, qc, neutralizer_code(step)) for fc in fcs for qc in qcs for step in steps])
        stable = [point for point in found.values() if point is not None and self.is_stable(point)]
        if not stable:
            raise TrimError(f"no stable set near {sets}")
        best = min(stable, key=lambda point: (-self.margin(point), point.qc, point.fc, point.nc))
        return best.codes

    def first_unstable(self, fc, nc, qc):
        """The lowest Q code above qc that is unstable at fc and nc, or None up to the top code.

        Stability is taken to fall once along the Q codes, so this bisects.
        """
        triples = [(fc, above, nc) for above in QC_CODES if above >= qc]
        if len(triples) < 2:
            return None
        near = self.points(self.bracket(triples, self.is_stable))
        return next((above for (_, above, _), point in near.items()
                     if above > qc and point is not None and not self.is_stable(point)), None)
