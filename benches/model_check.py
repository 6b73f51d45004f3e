#!/usr/bin/env python3
"""Model check at typical: the transistor macro at the model's P1dB, 200 MHz desensitisation and
40 MHz two-tone levels."""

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

# tones at 2480 and 2520 MHz put their third-order product on 2440 MHz
SPACING = 40e6
SMALL_SIGNAL_DBM = records.P1DB_RANGE[0] - records.REFERENCE_BELOW_DB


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
    """Level (dBm) of the 2440 MHz tone and the other tones of each run, the small-signal run first."""
    return {
        "small": (SMALL_SIGNAL_DBM, []),
        "compressed": (compression, []),
        "reference": (compression - records.REFERENCE_BELOW_DB, []),
        "quiet": (records.DESENSE_TONE_DBM, []),
        "interfered": (records.DESENSE_TONE_DBM, [(records.GRID_CENTRE + offset, records.emf(interferer))]),
    }


def two_tone(run, small, upper):
    """IIP3 (dBm) and slope at SPACING as the model bench takes them, the product referred through
    the small-signal gain; None and None with the reason where records.iip3 gives no figure."""
    try:
        return records.iip3(run, SPACING, small.result(), upper), None
    except records.RecordError as error:
        return (None, None), str(error)


def measure_runs(run, runs, upper, workers=1):
    """Gain (dB) of each run, then the two-tone intercept, slope and reason.

    The intercept's three runs follow one another and wait on the small-signal run, so they are
    queued behind it and one other run, and the second process takes the other runs meanwhile.
    """
    names = list(runs)
    pool = ThreadPoolExecutor(max_workers=workers)

    def submit(name):
        level, tones = runs[name]
        return pool.submit(records.centre_gain, run, level, tones)

    # a failed run drops the queued ones instead of waiting for them
    try:
        pending = {name: submit(name) for name in names[:2]}
        intercept = pool.submit(two_tone, run, pending["small"], upper)
        pending.update({name: submit(name) for name in names[2:]})
        gains = {name: 20 * math.log10(future.result()) for name, future in pending.items()}
        return gains, intercept.result()
    finally:
        pool.shutdown(cancel_futures=True)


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
    upper = records.iip3_upper(compression)
    model_gains, ((model_iip3, model_slope), model_reason) = measure_runs(model.run, runs, upper)

    # transistor transients, two ngspice processes at a time
    tran_start = time.monotonic()
    gains, ((iip3, slope), reason) = measure_runs(TransistorRun(macro, fc, qc), runs, upper, workers=2)
    tran_minutes = (time.monotonic() - tran_start) / 60

    tag = records.tag(SPACING)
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
        "two_tone_lower_dbm": upper - records.LEVEL_SPAN_DB,
        "two_tone_upper_dbm": upper,
        "transistor_small_signal_gain_db": gains["small"],
        "model_small_signal_gain_db": model_gains["small"],
        f"transistor_iip3_{tag}_dbm": iip3,
        f"model_iip3_{tag}_dbm": model_iip3,
        f"transistor_iip3_{tag}_slope": slope,
        f"model_iip3_{tag}_slope": model_slope,
        **fit_figures,
        **macro.context(fc, qc, centre),
        "transistor_tran_minutes": tran_minutes,
        "run_minutes": (time.monotonic() - start) / 60,
    })
    print(f"note: corner {session.corner}, Q array netlist {qarray}")
    print(f"note: transistor decks in {FOLDER / 'transistor'}, model parameters in {model.card}")

    # The model bench prints no intercept where the slope or the floor fails, and goes on.
    for who, why in (("model", model_reason), ("transistors", reason)):
        if why:
            print(f"note: the {who} gave no IIP3 at {SPACING / 1e6:g} MHz spacing: {why}")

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
