#!/usr/bin/env python3
"""Trim bench: frequency and Q trim, then the response, power and noise at the trimmed codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustel.macro import Macro, print_figures  # noqa: E402


def main():
    macro = Macro()
    search, result = macro.trim()
    fc, qc = result.fc, result.qc
    figures = macro.figures_at(fc, qc)
    macro.keep_trim((fc, qc), figures)

    # neighbours for the step sizes and the stability margin
    around = search.points([(code, qc) for code in (fc - 1, fc + 1) if 0 <= code <= 31]
                           + [(fc, code) for code in (qc - 1, qc + 1, 0, 63) if 0 <= code <= 63])
    here = result.point
    centre_steps = [abs(point.centre - here.centre) for (code, q), point in around.items()
                    if q == qc and code != fc and point is not None]
    width_steps = [abs(point.bandwidth - here.bandwidth) for (code, q), point in around.items()
                   if code == fc and q in (qc - 1, qc + 1) and point is not None and search.is_stable(point)]
    unstable = search.first_unstable(fc, qc)
    margin = (unstable if unstable is not None else 64) - qc
    zero = search.points([(fc, 0)])[(fc, 0)]
    top = search.points([(fc, 63)])[(fc, 63)]
    top_stable = top is not None and search.is_stable(top)
    macro.close()

    print_figures({
        "bw_mhz": figures["bandwidth"] / 1e6,
        "gain_db": figures["gain_db"],
        "rejection_db": figures["rejection_db"],
        "power_mw": macro.power(fc, qc),
        "nf_db": macro.noise_figure(figures["centre"], fc, qc),
        "osc_margin_codes": margin,
        "bw_code0_mhz": zero.bandwidth if zero else None,
        "bw_code63_mhz": (top.bandwidth if top_stable else -top.bandwidth) if top else None,
        "freq_step_mhz": max(centre_steps) if centre_steps else None,
        "q_step_mhz": max(width_steps) if width_steps else None,
        "trim_passes": result.passes,
        "trim_cycled": int(result.cycled),
        **macro.context(fc, qc, figures["centre"]),
    })
    if top is not None and not top_stable:
        print("note: bw_code63_mhz is negative because Q code 63 oscillates; its magnitude is the AC width")
    print("note: nf_db is an estimate from .noise; ngspice devices are silent in transient")
    if unstable is None:
        print("note: no Q code up to 63 oscillates at the trimmed frequency code")


if __name__ == "__main__":
    main()
