"""Frequency and Q trim search over the two codes."""

from dataclasses import dataclass, replace

FC_CODES = range(32)
QC_CODES = range(64)


@dataclass(frozen=True)
class Point:
    fc: int
    qc: int
    centre: float
    bandwidth: float
    stable: bool


@dataclass
class Result:
    fc: int
    qc: int
    point: Point
    passes: int
    cycled: bool
    history: list


class TrimError(RuntimeError):
    pass


class Trim:
    """Trim search against an evaluator.

    evaluate(pairs) takes a list of (fc, qc) and returns {pair: Point or None}; None marks a
    pair whose passband could not be measured. A point may leave stable as None, and the sign
    test stability(point) then runs only when the search needs it. Results are cached, so each
    pair is evaluated and tested once.
    """

    def __init__(self, evaluate, centre=2440.0, bandwidth=60.0, centre_window=10.0, bandwidth_window=10.0,
                 passes=4, stability=None):
        self.evaluate = evaluate
        self.stability = stability
        self.centre = centre
        self.bandwidth = bandwidth
        self.centre_window = centre_window
        self.bandwidth_window = bandwidth_window
        self.passes = passes
        self.known = {}

    def points(self, pairs):
        wanted = [pair for pair in dict.fromkeys(pairs) if pair not in self.known]
        if wanted:
            found = self.evaluate(wanted)
            for pair in wanted:
                self.known[pair] = found.get(pair)
        return {pair: self.known[pair] for pair in pairs}

    def is_stable(self, point):
        if point.stable is None:
            if self.stability is None:
                raise TrimError(f"no sign test for ({point.fc}, {point.qc})")
            point = replace(point, stable=bool(self.stability(point)))
            self.known[(point.fc, point.qc)] = point
        return point.stable

    def first_stable(self, points, key):
        """The first point in key order that passes the sign test, testing no further."""
        for point in sorted((point for point in points if point is not None), key=key):
            if self.is_stable(point):
                return point
        return None

    def margin(self, point):
        """Room to both windows in MHz; negative where a window is missed."""
        return min(self.centre_window - abs(point.centre - self.centre),
                   self.bandwidth_window - abs(point.bandwidth - self.bandwidth))

    def pick_fc(self, qc, candidates):
        found = self.points([(fc, qc) for fc in candidates])
        best = self.first_stable(found.values(), lambda point: (abs(point.centre - self.centre), point.fc))
        if best is None:
            raise TrimError(f"no stable frequency code at Q code {qc}")
        return best.fc

    def pick_qc(self, fc, candidates):
        found = self.points([(fc, qc) for qc in candidates])
        best = self.first_stable(found.values(), lambda point: (abs(point.bandwidth - self.bandwidth), point.qc))
        if best is None:
            raise TrimError(f"no stable Q code at frequency code {fc}")
        return best.qc

    def bracket(self, pairs, above):
        """Codes either side of the crossing of a quantity that falls along pairs.

        above(point) tells whether the point still lies above the target. Bisection needs
        one simulation per halving; a point that cannot be measured falls back to every pair.
        """
        low, high = 0, len(pairs) - 1
        ends = self.points([pairs[low], pairs[high]])
        if any(point is None for point in ends.values()):
            return pairs
        if not above(ends[pairs[low]]):
            return pairs[:2]
        if above(ends[pairs[high]]):
            return pairs[-2:]
        while high - low > 1:
            middle = (low + high) // 2
            point = self.points([pairs[middle]])[pairs[middle]]
            if point is None:
                return pairs
            if above(point):
                low = middle
            else:
                high = middle
        return pairs[max(low - 1, 0):high + 2]

    def first_fc(self):
        pairs = [(fc, 0) for fc in FC_CODES]
        near = self.bracket(pairs, lambda point: point.centre > self.centre)
        return self.pick_fc(0, [fc for fc, _ in near])

    def first_qc(self, fc):
        # signed width: an unstable code reads as negative, so the width falls along the codes
        pairs = [(fc, qc) for qc in QC_CODES]
        near = self.bracket(pairs, lambda point: point.bandwidth > self.bandwidth and self.is_stable(point))
        return self.pick_qc(fc, [qc for _, qc in near])

    def run(self):
        fc = self.first_fc()
        qc = self.first_qc(fc)
        history = [(fc, 0), (fc, qc)]
        cycled = False
        passes = 1
        while passes < self.passes:
            passes += 1
            new_fc = self.pick_fc(qc, [code for code in range(fc - 3, fc + 4) if code in FC_CODES])
            new_qc = self.pick_qc(new_fc, [code for code in range(qc - 4, qc + 5) if code in QC_CODES])
            if (new_fc, new_qc) == (fc, qc):
                break
            if (new_fc, new_qc) in history:
                cycled = True
                fc, qc = self.settle_cycle(history[history.index((new_fc, new_qc)):] + [(fc, qc)])
                history.append((fc, qc))
                break
            fc, qc = new_fc, new_qc
            history.append((fc, qc))
        else:
            # out of passes without agreement: keep the best pair seen near the last one
            fc, qc = self.settle_cycle(history[-2:])
        point = self.points([(fc, qc)])[(fc, qc)]
        self.is_stable(point)
        return Result(fc, qc, self.known[(fc, qc)], passes, cycled, history)

    def settle_cycle(self, pairs):
        """The pair with most margin to both windows in the 2 x 2 neighbourhood of a cycle."""
        fcs = sorted({pair[0] for pair in pairs})
        qcs = sorted({pair[1] for pair in pairs})
        fcs = _span(fcs, FC_CODES)
        qcs = _span(qcs, QC_CODES)
        found = self.points([(fc, qc) for fc in fcs for qc in qcs])
        best = self.first_stable(found.values(), lambda point: (-self.margin(point), point.qc, point.fc))
        if best is None:
            raise TrimError(f"no stable pair near {pairs}")
        return best.fc, best.qc

    def stable_at(self, pair):
        """Sign test at a pair through its response, which gives the centre it reads at."""
        point = self.points([pair])[pair]
        if point is None:
            raise TrimError(f"no passband at {pair} to run the sign test at")
        return self.is_stable(point)

    def first_unstable(self, fc, qc):
        """The lowest Q code above qc that is unstable at fc, or None up to the top code.

        Stability is taken to fall once along the codes, so this bisects.
        """
        pairs = [(fc, code) for code in QC_CODES if code >= qc]
        if len(pairs) < 2:
            return None
        near = self.bracket(pairs, self.is_stable)
        found = self.points(near)
        for pair in near:
            point = found[pair]
            if pair[1] > qc and point is not None and not self.is_stable(point):
                return pair[1]
        return None


def _span(codes, allowed):
    """At least two neighbouring codes covering the given ones."""
    low, high = min(codes), max(codes)
    if low == high:
        high = low + 1 if low + 1 in allowed else low
        low = high - 1
    return [code for code in range(low, high + 1) if code in allowed]
