#!/usr/bin/env python3
"""Match of the two-pole's tanks at the trimmed codes: each tank's centre and net conductance
with the coils uncoupled and the neutralizer off, outside CI."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustel import measure, spice  # noqa: E402
from gustel.macro import print_figures  # noqa: E402
from gustel.macro2 import FIXTURE2, Macro2, code_lines2  # noqa: E402

# K takes no zero, so the coils keep a coupling far below anything that moves a tank
UNCOUPLED = 1e-9
SPAN = (2.2e9, 2.7e9, 501)


def uncoupled(folder):
    """The fixture with the coil pair's coupling set to UNCOUPLED."""
    lines = []
    for line in FIXTURE2.read_text().splitlines():
        if line.startswith(".include"):
            line = f".include {FIXTURE2.parent / line.split()[1]}"
        if line.split()[-1:] == ["gustel_coil2"]:
            line += f" k={UNCOUPLED}"
        lines.append(line)
    path = Path(folder) / "fixture_uncoupled.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()
    folder = spice.ROOT / "build" / "tank_match" / args.corner
    macro = Macro2(spice.Session(folder, corner=args.corner, top="gustel2"))
    codes, figures = macro.trimmed()

    macro.fixture = uncoupled(macro.session.folder)
    fc, qc, _ = codes
    found = {}
    for index in (1, 2):
        output = f"z{index}.txt"
        macro.session.run(macro.body(macro.ac_sources(), [
            *code_lines2(fc, qc, 0, macro.vdd),
            "alter @vemf[acmag]=0", f"alter @iprobe{index}[acmag]=1",
            f"ac lin {SPAN[2]} {SPAN[0]} {SPAN[1]}",
            f"let z = v(l{index}p,l{index}n)",
            f"wrdata {output} real(z) imag(z)",
        ]), name=f"tank{index}")
        table = spice.read_table(folder / output)
        found[index] = measure.resonance(table["frequency"], table["real(z)"] + 1j * table["imag(z)"])

    (centre1, g1), (centre2, g2) = found[1], found[2]
    print_figures({
        "tank1_centre_mhz": centre1 / 1e6,
        "tank2_centre_mhz": centre2 / 1e6,
        "centre_mismatch_mhz": abs(centre1 - centre2) / 1e6,
        "tank1_net_us": g1 * 1e6,
        "tank2_net_us": g2 * 1e6,
        "net_mismatch_us": abs(g1 - g2) * 1e6,
        **macro.context_at(codes, figures["centre"]),
    })


if __name__ == "__main__":
    main()
