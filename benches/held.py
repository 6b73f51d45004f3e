#!/usr/bin/env python3
"""Held-trim bench: trim at 1.20 V and 27 C on the corner's process and passives, then hold the
codes at the corner's own supply and temperature."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustel import held, spice  # noqa: E402
from gustel.macro import print_figures  # noqa: E402
from gustel.macro2 import for_top  # noqa: E402
from gustel.measure import MeasurementError  # noqa: E402
from gustel.netlist import NetlistError  # noqa: E402
from gustel.trim import TrimError  # noqa: E402


def headers(folder):
    """The corner's header and the trim point's, which differs only in temperature and supply."""
    if os.environ.get("SIGNOFF_HEADER"):
        corner = Path(os.environ["SIGNOFF_HEADER"])
        text = corner.read_text()
    else:
        text = spice.header_text(spice.corner_name())
        corner = folder / "corner_header.spice"
        corner.write_text(text)
    trim = folder / "trim_header.spice"
    trim.write_text(held.trim_header(text))
    return corner, trim


def run(top):
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "held" / top / spice.corner_name())
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner_header, trim_header = headers(folder)

    # The evaluation runs at the header's own supply and temperature, which must be the corner's.
    vdd, temp = held.header_point(corner_header.read_text())
    if not (math.isclose(vdd, spice.supply()) and math.isclose(temp, spice.temperature())):
        raise spice.SimulationError(f"header sets {vdd} V and {temp} C, the corner {spice.supply()} V and "
                                    f"{spice.temperature()} C")

    trim_macro = for_top(top, session=spice.Session(folder / "trim", top=top, header=trim_header),
                         vdd=held.TRIM_VDD, temp=held.TRIM_TEMP)
    held_macro = for_top(top, session=spice.Session(folder / "corner", top=top, header=corner_header),
                         vdd=vdd, temp=temp)
    result = held.hold(trim_macro, held_macro)

    net, parameters = held.unit_tail(held_macro.session.cells.read_text())
    log = held_macro.session.run(held.tail_deck(held_macro, result.codes, top, net, parameters), name="tail")
    tail = held.tail_margin(log)

    figures, trimmed = result.figures, result.trim_figures
    printed = {
        "center_mhz": figures["centre"] / 1e6,
        "bw_mhz": figures["bandwidth"] / 1e6,
        "gain_db": figures["gain_db"],
        "osc_margin_codes": result.margin,
        **tail,
        "trim_center_mhz": trimmed["centre"] / 1e6,
        "trim_bw_mhz": trimmed["bandwidth"] / 1e6,
        "trim_temp_c": trim_macro.temp,
        "trim_vdd": trim_macro.vdd,
    }
    if "ripple_db" in figures:
        printed["ripple_db"] = figures["ripple_db"]
        printed["trim_ripple_db"] = trimmed["ripple_db"]
    for name, value in held_macro.context_at(result.codes, figures["centre"]).items():
        printed.setdefault(name, value)
    return result, net, printed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="gustel", choices=sorted(held.ARRAY_INSTANCE), help="macro top")
    top = parser.parse_args().top
    try:
        result, net, printed = run(top)
    except (spice.SimulationError, MeasurementError, TrimError, NetlistError, OSError) as error:
        print(f"held: {error}", file=sys.stderr)
        sys.exit(1)

    unmeasured = [name for name, value in printed.items() if value is None or not math.isfinite(value)]
    if unmeasured:
        print(f"held: no value for {', '.join(unmeasured)}", file=sys.stderr)
        sys.exit(1)
    print_figures(printed)
    print(f"note: tail margin of the unit tail on {held.ARRAY_INSTANCE[top]}.{net}, Vdsat from a replica on bn_q")
    if not result.stable:
        print("note: the held Q code oscillates here, so bw_mhz is the AC width of a passband with net "
              "negative conductance and osc_margin_codes is negative")
    if result.lowest is None:
        print("note: no Q code up to 63 oscillates at the held codes")


if __name__ == "__main__":
    main()
