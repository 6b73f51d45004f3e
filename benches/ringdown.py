#!/usr/bin/env python3
"""Ring-down bench: a 100 uA, 20 ps current pulse into the trimmed resonator (tank 1 of the two-pole)
20 ns after wake-up."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustel import measure, spice  # noqa: E402
from gustel.macro import print_figures  # noqa: E402
from gustel.macro2 import top_option  # noqa: E402

RELEASE = 2e-9
PULSE_AFTER = 20e-9
EARLY = 40e-9
LATE = 200e-9
# The envelope at a time is taken over the period that ends there, so the runs stop just after it.
STOP = RELEASE + LATE + 1e-9
PULSE_AMPS = 100e-6
# The floor is the quiet run against a second quiet run at a coarser step, over the whole window
# from 40 to 200 ns. The trapezoidal error grows with the square of the step, so at 10 ps the
# difference is larger than against a 6 ps run, and the floor run is the cheapest of the three.
FLOOR_STEP = 10e-12


def pulse(amps):
    return f"0 {amps} {RELEASE + PULSE_AFTER} 1p 1p 20p"


def main():
    macro = top_option(__doc__)
    codes, figures = macro.trimmed()
    centre = figures["centre"]

    # The pulse and quiet runs share one grid, and the quiet run on a coarser grid measures the
    # floor. Each runs in its own ngspice process beside the others, so a run's wall time is that
    # of one transient.
    sources = [
        f"vpd pdsrc 0 pulse({macro.vdd} 0 {RELEASE} 100p 100p 1 2)",
        "vemf emf 0 0",
    ]

    def deck(amps, name, step=None):
        control = ["save outp outn", "{tran}", f"wrdata {name}.txt v(outp,outn)"]
        return macro.transient(codes, [*sources, *macro.probe_sources(f"pulse({pulse(amps)})")], control,
                               STOP, step)

    decks = {
        "pulse": deck(PULSE_AMPS, "pulse"),
        "quiet": deck(0, "quiet"),
        "floor": deck(0, "coarser", FLOOR_STEP),
    }
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(macro.session.run, body, name=name) for name, body in decks.items()]
        for run in runs:
            run.result()

    folder = macro.session.folder
    runs = {name: spice.read_table(folder / f"{name}.txt") for name in ("pulse", "quiet", "coarser")}
    step = 1 / (centre * 32)
    grid = np.arange(0, STOP, step)
    wave = {name: np.interp(grid, run["time"], run["v(outp,outn)"]) for name, run in runs.items()}

    times, response = measure.envelope(grid, wave["pulse"] - wave["quiet"], centre)
    early = measure.value_at(times, response, RELEASE + EARLY)
    late = measure.value_at(times, response, RELEASE + LATE)
    floor_times, numerical = measure.envelope(grid, wave["quiet"] - wave["coarser"], centre)
    window = (floor_times >= RELEASE + EARLY) & (floor_times <= RELEASE + LATE)
    floor = float(np.max(numerical[window]))

    print_figures({
        "ratio": late / early,
        "floor": floor,
        "envelope_40ns_v": early,
        "envelope_200ns_v": late,
        **macro.context_at(codes, centre),
    })
    if early < 100 * floor:
        print(f"ringdown: envelope at 40 ns ({early:.3g} V) is under 100 times the numerical floor ({floor:.3g} V)")
        sys.exit(1)


if __name__ == "__main__":
    main()
