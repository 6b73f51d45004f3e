#!/usr/bin/env python3
"""Two-pole trim bench: frequency, Q and neutralizer trim, then the response, power and noise."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustel.macro import print_figures  # noqa: E402
from gustel.macro2 import Macro2  # noqa: E402


def main():
    macro = Macro2()
    search, result = macro.trim()
    codes = fc, qc, nc = result.fc, result.qc, result.nc
    figures = macro.figures_at(*codes)
    macro.keep_trim(codes, figures)

    # neighbours for the step sizes and the stability margin
    around = search.points([(code, qc, nc) for code in (fc - 1, fc + 1) if 0 <= code <= 31])
    centre_steps = [abs(point.centre - result.point.centre) for point in around.values() if point is not None]
    unstable = search.first_unstable(fc, nc, qc)
    margin = (unstable if unstable is not None else 64) - qc
    macro.close()

    print_figures({
        "bw_mhz": figures["bandwidth"] / 1e6,
        "ripple_db": figures["ripple_db"],
        "tilt_db": figures["tilt_db"],
        "gain_db": figures["gain_db"],
        "rejection_db": figures["rejection_db"],
        "power_mw": macro.power(*codes),
        "nf_db": macro.noise_figure(figures["centre"], *codes),
        "osc_margin_codes": margin,
        "freq_step_mhz": max(centre_steps) if centre_steps else None,
        "trim_passes": result.passes,
        "trim_cycled": int(result.cycled),
        "trim_points": len(search.known),
        **macro.context(fc, qc, figures["centre"], nc),
    })
    print("note: nf_db is an estimate from .noise; ngspice devices are silent in transient")
    if unstable is None:
        print("note: no Q code up to 63 oscillates at the trimmed frequency and neutralizer codes")


if __name__ == "__main__":
    main()
