#!/usr/bin/env python3
"""Model check at typical: the transistor macro at the model's P1dB and 200 MHz desensitisation levels."""

import itertools
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import CHECK_LIMIT_DB, fit_model  # noqa: E402
from gustel import measure, records, spice  # noqa: E402
from gustel.macro import Macro, print_figures  # noqa: E402

CORNER = "typical"
FOLDER = spice.ROOT / "build" / "model_check"
OFFSETS = (-200e6, 200e6)
TOLERANCE_DB = 0.5


class TransistorRun:
    """A macro transient at fixed codes with tones (frequency, EMF amplitude) on the fixture's
    source, called as records.drive calls the model. Safe to call from two threads."""

    def __init__(self, macro, fc, qc):
        self.macro = macro
        self.fc, self.qc = fc, qc
        self.folder = macro.session.folder / "transistor"
        self.folder.mkdir(parents=True, exist_ok=True)
        # one start-up file written before any thread runs, so no run reads it half written
        self.env = spice.environment(self.folder)
        self.numbers = itertools.count(1)

    def sources(self, tones):
        lines = ["vpd pdsrc 0 0"]
        if not tones:
            return lines + ["vemf emf 0 0"]

        # one sine a tone, stacked in series from emf down to ground
        nodes = ["emf"] + [f"emf{index}" for index in range(1, len(tones))] + ["0"]
        for index, (frequency, amplitude) in enumerate(tones):
            lines.append(f"vtone{index} {nodes[index]} {nodes[index + 1]} "
                         f"dc 0 sin(0 {amplitude:.12g} {frequency:.12g})")
        return lines

    def __call__(self, tones, stop):
        name = f"tran{next(self.numbers)}"
        output = self.folder / f"{name}.txt"
        output.unlink(missing_ok=True)
        body = self.macro.transient_body(self.fc, self.qc, self.sources(tones), [
            "save outp outn",
            "{tran}",
            f"wrdata {output.name} v(outp,outn)",
        ], stop)
        deck = self.macro.session.deck(body, "gustel macro transient at the model's levels")
        spice.run_deck(deck, self.folder, name, self.env)
        table = spice.read_table(output)
        return table["time"], table["v(outp,outn)"]


def fitted_model(macro):
    """The trim and the model bench's fit, with the fit's own checks; the model and its figures."""
    fitted = fit_model(macro)
    if fitted.tran_error > CHECK_LIMIT_DB:
        raise measure.MeasurementError(f"model transient and AC gains differ by {fitted.tran_error:.3f} dB, "
                                       f"over {CHECK_LIMIT_DB} dB, so its records are not taken")
    figures = {
        "bw_error_pct": fitted.bandwidth_error_pct,
        "model_center_mhz": fitted.centre / 1e6,
        "model_bw_mhz": fitted.bandwidth / 1e6,
        "transistor_center_mhz": fitted.transistors["centre"] / 1e6,
        "transistor_bw_mhz": fitted.transistors["bandwidth"] / 1e6,
        "model_tran_ac_error_db": fitted.tran_error,
    }
    return fitted.model, fitted.transistors["centre"], figures


def model_records(model):
    """P1dB and the 200 MHz desensitisation levels (offset -> dBm) of the model, as the model
    bench takes them. A side without a level is left out."""
    try:
        compression = records.p1db(model.run)
    except records.RecordError as error:
        raise records.RecordError(f"the model gave no P1dB: {error}") from error

    quiet = records.centre_gain(model.run, records.DESENSE_TONE_DBM)
    levels = {}
    for offset in OFFSETS:
        try:
            levels[offset] = records.desense(model.run, offset, quiet)
        except records.RecordError as error:
            print(f"note: model desense_{records.tag(offset)}_dbm: {error}")
    if not levels:
        raise records.RecordError("the model gave no desensitisation level at either 200 MHz offset")
    return compression, levels


def conditions(compression, offset, interferer):
    """Level (dBm) of the 2440 MHz tone and the other tones of each run."""
    return {
        "compressed": (compression, []),
        "reference": (compression - records.REFERENCE_BELOW_DB, []),
        "quiet": (records.DESENSE_TONE_DBM, []),
        "interfered": (records.DESENSE_TONE_DBM, [(records.GRID_CENTRE + offset, records.emf(interferer))]),
    }


def gains_db(run, runs, workers=1):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {name: pool.submit(records.centre_gain, run, level, tones)
                   for name, (level, tones) in runs.items()}
        return {name: 20 * math.log10(future.result()) for name, future in pending.items()}


def main():
    start = time.monotonic()
    session = spice.Session(FOLDER, CORNER)
    macro = Macro(session)
    qarray = spice.leaf_netlist("gustel_qarray")

    # model fit and records
    model, centre, fit_figures = fitted_model(macro)
    fc, qc = model.fc, model.qc
    compression, levels = model_records(model)

    # The lower of the two levels is the side that binds the receiver, so the transistors check that one.
    offset = min(levels, key=levels.get)
    runs = conditions(compression, offset, levels[offset])
    model_gains = gains_db(model.run, runs)

    # transistor transients, two ngspice processes at a time
    tran_start = time.monotonic()
    gains = gains_db(TransistorRun(macro, fc, qc), runs, workers=2)
    tran_minutes = (time.monotonic() - tran_start) / 60

    transistor_compression = gains["reference"] - gains["compressed"]
    transistor_drop = gains["quiet"] - gains["interfered"]
    print_figures({
        "model_p1db_dbm": compression,
        **{f"model_desense_{records.tag(side)}_dbm": levels.get(side) for side in OFFSETS},
        "checked_offset_mhz": offset / 1e6,
        "interferer_mhz": (records.GRID_CENTRE + offset) / 1e6,
        "interferer_dbm": levels[offset],
        "reference_dbm": runs["reference"][0],
        "transistor_reference_gain_db": gains["reference"],
        "model_reference_gain_db": model_gains["reference"],
        "transistor_compression_at_model_p1db_db": transistor_compression,
        "model_compression_at_model_p1db_db": model_gains["reference"] - model_gains["compressed"],
        "transistor_quiet_gain_db": gains["quiet"],
        "model_quiet_gain_db": model_gains["quiet"],
        "transistor_desense_drop_db": transistor_drop,
        "model_desense_drop_db": model_gains["quiet"] - model_gains["interfered"],
        **fit_figures,
        **macro.context(fc, qc, centre),
        "transistor_tran_minutes": tran_minutes,
        "run_minutes": (time.monotonic() - start) / 60,
    })
    print(f"note: corner {session.corner}, Q array netlist {qarray}")
    print(f"note: transistor decks in {FOLDER / 'transistor'}, model parameters in {model.card}")

    # a disagreement is reported, not judged
    for name, value in (("compression at the model's P1dB", transistor_compression),
                        ("desensitisation drop", transistor_drop)):
        if abs(value - records.DROP_DB) > TOLERANCE_DB:
            print(f"note: the transistors' {name} is {value:.2f} dB, against {records.DROP_DB:g} dB "
                  f"on the model, more than {TOLERANCE_DB:g} dB apart")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"model_check: {type(error).__name__}: {error}")
        sys.exit(1)
