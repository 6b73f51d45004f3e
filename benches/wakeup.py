#!/usr/bin/env python3
"""Wake-up bench: a -45 dBm centre tone while power-down is released."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustel import measure, spice  # noqa: E402
from gustel.macro import TONE_EMF, print_figures  # noqa: E402
from gustel.macro2 import top_option  # noqa: E402

# The settled amplitude is the mean over the last 50 ns, which start 160 ns after release, four
# times the slowest wake-up met at any corner. The run used to end at 305 ns. Its last 95 ns cost
# both tops about 17 CPU-minutes a CI run, and the one-pole's wake-up at typical reads 26.8 ns
# either way.
RELEASE = 5e-9
STOP = RELEASE + 210e-9
SETTLED_FROM = RELEASE + 160e-9
AC_AGREEMENT_DB = 0.5
LINES = ("bn_gm", "bn_q", "bn_buf")


def main():
    macro = top_option(__doc__)
    codes, figures = macro.trimmed()
    centre = figures["centre"]
    predicted = TONE_EMF * 10 ** (figures["source_gain_db"] / 20)

    # replicas read the tail current density of each bias line (10 uA/um, L = 0.5 um)
    sources = [
        f"vpd pdsrc 0 pulse({macro.vdd} 0 {RELEASE} 100p 100p 1 2)",
        f"vemf emf 0 dc 0 sin(0 {TONE_EMF} {centre})",
        *macro.probe_sources(0),
        "vreplica replicadrain 0 0.6",
    ]
    for line in LINES:
        sources += [f"vsense_{line} replicadrain sense_{line} 0",
                    f"xreplica_{line} sense_{line} xdut.{line} 0 0 sg13_lv_nmos w=1u l=0.5u "
                    "as=0.34p ad=0.34p ps=2.68u pd=2.68u"]
    currents = " ".join(f"i(vsense_{line})" for line in LINES)
    control = ["save outp outn " + " ".join(f"vsense_{line}#branch" for line in LINES),
               "{tran}", f"wrdata wake.txt v(outp,outn) {currents}"]
    macro.session.run(macro.transient(codes, sources, control, STOP), name="wakeup")

    run = spice.read_table(macro.session.folder / "wake.txt")
    times, amplitude = measure.envelope(run["time"], run["v(outp,outn)"], centre)
    settled = float(np.mean(amplitude[times >= SETTLED_FROM]))
    settle = measure.settle_time(times, amplitude, RELEASE, settled)

    overshoot = []
    for line in LINES:
        current = run[f"i(vsense_{line})"]
        final = float(np.mean(current[run["time"] >= SETTLED_FROM]))
        after = current[run["time"] >= RELEASE]
        overshoot.append(100 * (float(np.max(after)) / final - 1))

    error_db = 20 * math.log10(settled / predicted)
    print_figures({
        "settle_ns": settle * 1e9,
        "overshoot_pct": max(overshoot),
        "settled_v": settled,
        "ac_error_db": error_db,
        **macro.context_at(codes, centre),
    })
    if abs(error_db) > AC_AGREEMENT_DB:
        print(f"wakeup: settled amplitude is {error_db:.2f} dB from the AC prediction, more than {AC_AGREEMENT_DB} dB")
        sys.exit(1)


if __name__ == "__main__":
    main()
