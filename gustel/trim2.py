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
    narrow: float = 40.0
    known: dict = field(default_factory=dict, init=False, repr=False)
    tested: dict = field(default_factory=dict, init=False, repr=False)
    last_unstable: int = field(default=None, init=False, repr=False)

    def is_stable(self, point):
        """The sign test of a point, run once. Stability falls once along the Q codes, so a
        stable set at a higher Q code or an unstable one at a lower one, at the same fc and nc,
        answers for it without a simulation."""
        if point.stable is not None:
            return point.stable
        stable = self.tested.get(point.codes)
        if stable is None:
            stable = self.inferred(point.codes)
        if stable is None:
            if self.stability is None:
                raise TrimError(f"no sign test for {point.codes}")
            stable = self.tested[point.codes] = bool(self.stability(point))
        self.known[point.codes] = replace(point, stable=stable)
        return stable

    def confirmed(self, point):
        """The sign test simulated at the point itself, never inferred, for the set the trim keeps."""
        if self.stability is None:
            return self.is_stable(point)
        if point.codes not in self.tested:
            self.tested[point.codes] = bool(self.stability(point))
        return self.tested[point.codes]

    def inferred(self, codes):
        fc, qc, nc = codes
        results = {key: point.stable for key, point in self.known.items()
                   if point is not None and point.stable is not None}
        results.update(self.tested)
        for (other_fc, other_qc, other_nc), stable in results.items():
            if (other_fc, other_nc) == (fc, nc):
                if stable and other_qc >= qc:
                    return True
                if not stable and other_qc <= qc:
                    return False
        return None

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
        # Flatness falls along the codes up to the flattest one. Past it, with the neutralizer
        # still at zero, the mode with less loss sharpens into a narrow single peak whose
        # flatness is positive again, so a narrow passband counts as past the crossing, and so
        # does an unstable code.
        fc, _, nc = codes
        triples = [(fc, qc, nc) for qc in QC_CODES]
        near = self.bracket(triples, lambda point: point.flatness > 0 and point.bandwidth > self.narrow
                            and self.is_stable(point))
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
            return self.pick_fc(codes, range(fc - 2, fc + 3))
        # Later passes look two codes either way, and one frequency code, because each costs a
        # simulation. A code that lands on the edge of its window moves on in the next pass.
        codes = self.pick_qc(codes, range(qc - 2, qc + 3))
        step = signed_step(nc)
        codes = self.pick_nc(codes, range(step - 2, step + 3))
        return self.pick_fc(codes, range(fc - 1, fc + 2))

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
        if point is None or not self.confirmed(point):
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
        # The first unstable code of each fc and nc, found first, answers most sign tests below.
        for fc in fcs:
            for step in steps:
                self.first_unstable(fc, neutralizer_code(step), qcs[0])
        stable = [point for point in found.values() if point is not None and self.is_stable(point)]
        if not stable:
            raise TrimError(f"no stable set near {sets}")
        best = min(stable, key=lambda point: (-self.margin(point), point.qc, point.fc, point.nc))
        return best.codes

    def first_unstable(self, fc, nc, qc):
        """The lowest Q code above qc that is unstable at fc and nc, or None up to the top code.

        Stability is taken to fall once along the Q codes. The search starts at the code found
        last, because a step of fc or nc moves it by a code at most, and otherwise steps up by the
        row's margin plus one, doubling while codes stay stable. It then bisects.
        """
        top = max(QC_CODES)
        low, high = qc, None
        hint = self.last_unstable
        if hint is not None and qc < hint <= top:
            if self.stable_at((fc, hint, nc)):
                low = hint
            else:
                high = hint
                if hint - 1 > qc and self.stable_at((fc, hint - 1, nc)):
                    low = hint - 1
        step = self.margin_codes + 1
        while high is None:
            probe = min(low + step, top)
            if probe <= low:
                return None
            if not self.stable_at((fc, probe, nc)):
                high = probe
            elif probe == top:
                return None
            else:
                low, step = probe, 2 * step
        while high - low > 1:
            middle = (low + high) // 2
            if self.stable_at((fc, middle, nc)):
                low = middle
            else:
                high = middle
        self.last_unstable = high
        return high

    def stable_at(self, codes):
        """Sign test at a set of codes, without its passband where the sign test can do alone.
        A set whose passband cannot be measured counts as stable here, as in the picks."""
        point = self.known.get(codes)
        if point is None and (codes in self.known or self.stability is None):
            point = self.points([codes])[codes]
            return point is None or self.is_stable(point)
        if point is not None:
            return self.is_stable(point)
        if codes not in self.tested:
            self.tested[codes] = bool(self.stability(Probe(*codes)))
        return self.tested[codes]


@dataclass(frozen=True)
class Probe:
    """Codes for a sign test alone."""
    fc: int
    qc: int
    nc: int

    @property
    def codes(self):
        return self.fc, self.qc, self.nc
