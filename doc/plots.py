#!/usr/bin/env python3
"""Writes doc/response_<corner>.png: the trimmed response and its Q-code neighbours.

Generated figures in doc/ come from this script (make plots); it runs its own trim.
"""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustel import spice  # noqa: E402
from gustel.macro import Macro  # noqa: E402


def main(corner="typical"):
    folder = spice.ROOT / "build" / "plots" / corner
    macro = Macro(spice.Session(folder, corner=corner))
    search, result = macro.trim()
    fc, qc = result.fc, result.qc
    shown = [(fc, 0), (fc, max(qc - 8, 0)), (fc, qc)]
    search.points(shown)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for pair in shown:
        ac = macro.responses[pair]
        label = f"fc {pair[0]}, qc {pair[1]}" + (" (trimmed)" if pair == (fc, qc) else "")
        axis.plot(ac["frequency"] / 1e9, 20 * np.log10(ac["mag(pins)"]), label=label)
    axis.set_xlim(2.1, 2.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain, input pins to mixer input (dB)")
    source = "extracted Q array" if os.environ.get("GUSTEL_QARRAY") else "schematic"
    axis.set_title(f"Gustel ({source}) at {corner}: {result.point.centre:.1f} MHz, {result.point.bandwidth:.1f} MHz wide")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    out = spice.ROOT / "doc" / f"response_{corner}.png"
    figure.savefig(out)
    print(f"wrote {out.relative_to(spice.ROOT)}")


if __name__ == "__main__":
    main(*sys.argv[1:])
