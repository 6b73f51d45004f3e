#!/usr/bin/env python3
"""Writes the datasheet figures in doc/: responses, wake-up, held-code drift and the model's compression and IM3.

Generated figures in doc/ come from this script (make plots). The response, two-pole and wake-up
plots run their own trims; the drift plot reads the result files of benches/drift.py. The compression plot
trims, fits the Verilog-A model as benches/model.py does and takes every level from gustel/records.py.
"""

import argparse
import contextlib
import importlib.util
import io
import json
import os
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import CHECK_LIMIT_DB, fit_model  # noqa: E402
from gustel import measure, records, spice  # noqa: E402
from gustel.macro import TONE_DBM, Macro  # noqa: E402
from gustel.macro2 import Macro2  # noqa: E402
from gustel.trim2 import POLARITY  # noqa: E402
from model.fit import FitError  # noqa: E402

PLOTS = ("response", "two_pole", "wakeup", "drift", "compression")
SIZE = (6.4, 3.6)
DPI = 100
DRIFT_PROCESSES = ("tt", "ss", "ff")

# compression sweep, dBm a tone
SWEEP_LEVELS = np.arange(-60.0, -15.0 + 0.1, 2.5)
TWO_TONE_SPACING = 40e6

# signoff's settings would send a plot run into signoff's own folders
LEFT_OVER = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_CORNER")


class PlotError(RuntimeError):
    pass


def row(name):
    """A locked row of the specification, for the limits a plot marks."""
    rows = [spec for spec in tomllib.loads(spice.LIMITS.read_text())["spec"] if spec["name"] == name]
    if len(rows) != 1:
        raise PlotError(f"{spice.LIMITS.name} holds {len(rows)} rows named {name!r}")
    return rows[0]


def cells_extracted(folder):
    """Whether the cells a run folder simulated held the extracted Q array."""
    cells = folder / "cells.spice"
    if not cells.exists():
        raise PlotError(f"run folder {folder} has no cells.spice to tell which Q array it ran")
    return "extracted by Magic" in cells.read_text()


def blocks_label(extracted):
    return "extracted Q array with schematic blocks" if extracted else "schematic blocks"


def save(figure, name):
    figure.tight_layout()
    out = spice.ROOT / "doc" / name
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out.relative_to(spice.ROOT)}")


def response(corner):
    folder = spice.ROOT / "build" / "plots" / corner
    macro = Macro(spice.Session(folder, corner=corner))
    search, result = macro.trim()
    fc, qc = result.fc, result.qc
    shown = [(fc, 0), (fc, max(qc - 8, 0)), (fc, qc)]
    search.points(shown)

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for pair in shown:
        ac = macro.responses[pair]
        label = f"fc {pair[0]}, qc {pair[1]}" + (" (trimmed)" if pair == (fc, qc) else "")
        axis.plot(ac["frequency"] / 1e9, 20 * np.log10(ac["mag(pins)"]), label=label)
    axis.set_xlim(2.1, 2.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain, input pins to mixer input (dB)")
    axis.set_title(f"Response at {corner}, doc/plots.py trim: {result.point.centre:.1f} MHz, "
                   f"{result.point.bandwidth:.1f} MHz wide\n{blocks_label(cells_extracted(folder))}",
                   fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, f"response_{corner}.png")


def two_pole(corner):
    """The two-pole response with the neutralizer off, trimmed and reversed, beside the one-pole."""
    folder = spice.ROOT / "build" / "plots" / f"two_pole_{corner}"
    single = Macro(spice.Session(folder / "gustel", corner=corner))
    _, one = single.trim()
    single.close()
    macro = Macro2(spice.Session(folder / "gustel2", corner=corner, top="gustel2"))
    search, result = macro.trim()
    fc, qc, nc = result.fc, result.qc, result.nc
    shown = {(fc, qc, 0): "neutralizer off", (fc, qc, nc): f"trimmed, nc {nc}",
             (fc, qc, nc ^ POLARITY): f"reversed, nc {nc ^ POLARITY}"}
    search.points(list(shown))
    macro.close()

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    ac = single.responses[(one.fc, one.qc)]
    axis.plot(ac["frequency"] / 1e9, 20 * np.log10(ac["mag(pins)"]), color="tab:gray", linestyle="--",
              label=f"one-pole, fc {one.fc} qc {one.qc}")
    for codes, label in shown.items():
        ac = macro.responses[codes]
        axis.plot(ac["frequency"] / 1e9, 20 * np.log10(ac["mag(pins)"]), label=f"two-pole {label}")
    axis.set_xlim(2.2, 2.7)
    axis.set_ylim(-40, None)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain, input pins to mixer input (dB)")
    axis.set_title(f"Two-pole and one-pole at {corner}, doc/plots.py trims, "
                   f"{blocks_label(cells_extracted(folder / 'gustel2'))}\n"
                   f"two-pole fc {fc} qc {qc} nc {nc}: {result.point.centre:.1f} MHz, "
                   f"{result.point.bandwidth:.1f} MHz wide, {result.point.ripple:.2f} dB ripple", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower center")
    save(figure, f"response2_{corner}.png")


def wakeup_bench():
    path = spice.ROOT / "benches" / "wakeup.py"
    spec = importlib.util.spec_from_file_location("wakeup_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@contextlib.contextmanager
def bench_environment(folder, corner):
    """Run a bench script's main() in our own folder at a corner, as signoff would set it up."""
    saved = {key: os.environ.get(key) for key in LEFT_OVER}
    for key in LEFT_OVER:
        os.environ.pop(key, None)
    os.environ["SIGNOFF_DIR"] = str(folder)
    os.environ["SIGNOFF_CORNER"] = corner
    try:
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def wakeup(corner, redraw=False):
    # The bench's own main() runs the trim and the transient, so the plot shows exactly its run.
    bench = wakeup_bench()
    folder = (spice.ROOT / "build" / "plots" / f"wakeup_{corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    limit = row("wakeup")["max"]
    record = folder / "bench.txt"
    if redraw:
        if not record.exists():
            raise PlotError(f"no earlier wake-up run in {folder} to redraw")
    else:
        record.unlink(missing_ok=True)
        printed = io.StringIO()
        try:
            with bench_environment(folder, corner), contextlib.redirect_stdout(printed):
                bench.main()
        except SystemExit as stop:
            raise PlotError(f"wake-up bench stopped (exit {stop.code}):\n{printed.getvalue()}") from stop
        record.write_text(printed.getvalue())
    printed_text = record.read_text()
    figures = spice.values(printed_text)
    for name in ("center_mhz", "settle_ns", "fcode", "qcode"):
        if name not in figures:
            raise PlotError(f"wake-up bench printed no {name}:\n{printed_text}")

    run = spice.read_table(folder / "wake.txt")
    centre = figures["center_mhz"] * 1e6
    times, amplitude = measure.envelope(run["time"], run["v(outp,outn)"], centre)
    settled = float(np.mean(amplitude[times >= bench.SETTLED_FROM]))
    after = (times - bench.RELEASE) * 1e9
    shown = after >= 0

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(after[shown], amplitude[shown] * 1e3, label="output envelope")
    band = settled * 1e3 * 10 ** (np.array([-1, 1]) / 20)
    axis.axhspan(band[0], band[1], color="tab:green", alpha=0.2, label="settled amplitude +-1 dB")
    axis.axvline(limit, color="tab:red", linestyle="--", label=f"{limit:g} ns limit")
    axis.axvline(figures["settle_ns"], color="tab:gray", linestyle=":",
                 label=f"within 1 dB after {figures['settle_ns']:.1f} ns")
    axis.set_xlim(0, after[-1])
    axis.set_ylim(0, max(band[1] * 1.3, float(np.max(amplitude[shown])) * 1e3 * 1.05))
    axis.set_xlabel("time after pd falls (ns)")
    axis.set_ylabel("differential output envelope (mV)")
    axis.set_title(f"Wake-up at {corner}, benches/wakeup.py run from doc/plots.py\n"
                   f"{TONE_DBM:g} dBm at {centre / 1e6:.1f} MHz, fc {figures['fcode']:.0f} qc {figures['qcode']:.0f}, "
                   f"{blocks_label(cells_extracted(folder))}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, f"wakeup_{corner}.png")


def drift_results(folder):
    """The held-code records of a drift run, each with whether its cells held the extracted array."""
    records = []
    for process in DRIFT_PROCESSES:
        path = folder / process / "result.json"
        if not path.exists():
            continue
        try:
            record = json.loads(path.read_text())
            rows = record["temperature"]
        except (json.JSONDecodeError, KeyError) as error:
            raise PlotError(f"drift result {path} is garbled: {error}") from error
        record["extracted"] = cells_extracted(folder / process / "trim")
        record["written"] = path.stat().st_mtime
        if not any(row.get("measured") for row in rows):
            raise PlotError(f"drift result {path} holds no measured temperature point")
        records.append(record)
    if not records:
        raise PlotError(f"no drift result under {folder}: run benches/drift.py first "
                        f"(it writes {folder}/PROCESS/result.json)")
    missing = sorted(set(DRIFT_PROCESSES) - {record["process"] for record in records})
    if missing:
        print(f"drift plot: no result for {', '.join(missing)} under {folder}")
    if len({record["extracted"] for record in records}) > 1:
        raise PlotError(f"drift results under {folder} mix the extracted and the schematic Q array")
    return records


def drift(folder):
    records = drift_results(folder)
    bandwidth = row("bandwidth")
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.axhspan(bandwidth["min"], bandwidth["max"], color="tab:green", alpha=0.15,
                 label=f"{bandwidth['min']:g} to {bandwidth['max']:g} MHz row")
    for record in records:
        rows = [row for row in record["temperature"] if row["measured"]]
        temps = np.array([row["temp"] for row in rows])
        widths = np.array([row["bandwidth"] for row in rows])
        stable = np.array([row["stable"] for row in rows])
        # an oscillating tank still shows a passband in AC, but its width means nothing
        line, = axis.plot(temps[stable], widths[stable], marker="o", markersize=3,
                          label=f"{record['process']}, fc {record['fcode']} qc {record['qcode']}")
        if np.any(~stable):
            axis.plot(temps[~stable], widths[~stable], "x", color=line.get_color(), markersize=8)
    axis.plot([], [], "x", color="black", label="oscillates")
    axis.set_xlabel("temperature (C), 1.20 V")
    axis.set_ylabel("bandwidth at held codes (MHz)")
    day = time.strftime("%Y-%m-%d", time.localtime(max(record["written"] for record in records)))
    try:
        where = folder.relative_to(spice.ROOT)
    except ValueError:
        where = folder
    axis.set_title(f"Held-code drift after a trim at 27 C, benches/drift.py run in {where} ({day})\n"
                   f"{blocks_label(records[0]['extracted'])}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "drift.png")


def fitted_model(macro):
    """The model fitted at the trimmed codes, refused as the model bench refuses it."""
    try:
        fitted = fit_model(macro)
    except FitError as error:
        raise PlotError(f"model fit failed: {error}") from error
    if fitted.tran_error > CHECK_LIMIT_DB:
        raise PlotError(f"model transient and AC gains differ by {fitted.tran_error:.3f} dB, "
                        f"over {CHECK_LIMIT_DB} dB, so the model bench would take no records from it")
    return fitted.model


def centre_tone(run, tones):
    """Output amplitude on 2440 MHz (V, differential peak) for tones of (frequency, EMF)."""
    times, values = records.drive(run, tones)
    return float(records.tone_amplitudes(times, values, [records.GRID_CENTRE])[0])


def compression(corner):
    started = time.monotonic()
    folder = (spice.ROOT / "build" / "plots_model" / corner).resolve()
    near = records.GRID_CENTRE + TWO_TONE_SPACING
    far = records.GRID_CENTRE + 2 * TWO_TONE_SPACING

    def product(level):
        return centre_tone(run, [(near, records.emf(level)), (far, records.emf(level))])

    with bench_environment(folder, corner):
        macro = Macro(spice.Session(folder, corner=corner))
        model = fitted_model(macro)
        run = model.run

        # records as the model bench takes them
        reference = records.centre_gain(run, records.P1DB_RANGE[0] - records.REFERENCE_BELOW_DB)
        try:
            p1db = records.p1db(run, reference)
            upper = records.iip3_upper(p1db)
            intercept, slope = records.iip3(run, TWO_TONE_SPACING, reference, upper)
        except records.RecordError as error:
            raise PlotError(f"the model gave no record: {error}") from error

        # records.iip3 runs this floor too, 30 dB under its lower level, and scales it with the tones
        floor_level = upper - records.LEVEL_SPAN_DB - records.FLOOR_BELOW_DB
        floor = product(floor_level)

        # sweeps
        fundamentals = np.array([centre_tone(run, [(records.GRID_CENTRE, records.emf(level))])
                                 for level in SWEEP_LEVELS])
        products = np.array([product(level) for level in SWEEP_LEVELS])
    extracted = cells_extracted(folder)

    emfs = np.array([records.emf(level) for level in SWEEP_LEVELS])
    floors = np.maximum(floor * emfs / records.emf(floor_level), 1e-300)
    shown = products >= floors * 10 ** (records.FLOOR_MARGIN_DB / 20)
    if np.count_nonzero(shown) < 2:
        raise PlotError(f"only {np.count_nonzero(shown)} two-tone levels lie {records.FLOOR_MARGIN_DB:g} dB "
                        f"above the floor ({floor:.3g} V at {floor_level:.1f} dBm)")

    # Both curves share the output scale in dBV. The right axis refers it to the input through
    # the small-signal centre gain, as records.py refers the product, so the lines meet at IIP3.
    offset = 20 * np.log10(reference * records.emf(0.0))
    right = SWEEP_LEVELS[-1] + 2.5
    ideal = np.array([SWEEP_LEVELS[0] - 2.5, max(right, intercept + 2.5)])
    lowest = SWEEP_LEVELS[shown][0] - 2.5
    extrapolated = np.array([lowest, ideal[1]])

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(SWEEP_LEVELS, 20 * np.log10(fundamentals), marker="o", markersize=3, color="tab:blue",
              label="fundamental, 2440 MHz tone")
    axis.plot(ideal, ideal + offset, color="tab:blue", linestyle="--", linewidth=0.8,
              label="1 dB/dB from the small-signal gain")
    axis.plot(p1db, p1db + offset - records.DROP_DB, "D", color="tab:red", markersize=6,
              label=f"P1dB {p1db:.1f} dBm")
    axis.plot(SWEEP_LEVELS[shown], 20 * np.log10(products[shown]), marker="s", markersize=3,
              color="tab:orange", label="product on 2440 MHz, tones at 2480 and 2520 MHz")
    axis.plot(extrapolated, intercept + 3 * (extrapolated - intercept) + offset, color="tab:orange",
              linestyle="--", linewidth=0.8, label=f"3 dB/dB extrapolation (measured {slope:.2f})")
    axis.plot(intercept, intercept + offset, "*", color="tab:purple", markersize=10,
              label=f"IIP3 {intercept:.1f} dBm")
    axis.plot(ideal, 20 * np.log10(floor * np.array([records.emf(level) for level in ideal])
                                   / records.emf(floor_level)) + records.FLOOR_MARGIN_DB,
              color="tab:gray", linestyle=":", linewidth=0.8, label=f"floor + {records.FLOOR_MARGIN_DB:g} dB")
    axis.set_xlim(ideal)
    axis.set_ylim(20 * np.log10(np.min(products[shown])) - 10, intercept + offset + 10)
    axis.set_xlabel("input level available from the 100-ohm source (dBm a tone)")
    axis.set_ylabel("mixer input (dBV, differential peak)", fontsize=9)
    referred = axis.secondary_yaxis("right", functions=(lambda y: y - offset, lambda y: y + offset))
    referred.set_ylabel("referred to the input (dBm)", fontsize=9)
    fitted_to = "extracted Q array and schematic blocks" if extracted else "schematic blocks"
    axis.set_title(f"Compression and intermodulation at {corner} (fc {model.fc} qc {model.qc}), "
                   f"doc/plots.py run of {time.strftime('%Y-%m-%d')}\n"
                   f"Verilog-A model fitted to the {fitted_to}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, f"compression_{corner}.png")
    print(f"compression plot: P1dB {p1db:.2f} dBm, IIP3 {intercept:.2f} dBm (slope {slope:.2f}), "
          f"{model.count} model runs, {(time.monotonic() - started) / 60:.1f} min")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", nargs="?", default="typical",
                        help="corner of the response, two-pole, wake-up and compression plots")
    parser.add_argument("--only", action="append", choices=PLOTS, help="draw this plot alone (repeatable)")
    parser.add_argument("--drift", default="build/drift/gustel", help="folder of the drift run's results")
    parser.add_argument("--redraw", action="store_true", help="redraw the wake-up plot from its last run")
    args = parser.parse_args(argv)
    chosen = args.only or list(PLOTS)
    drift_folder = (spice.ROOT / args.drift).resolve()

    # read the drift results first, so a missing run fails before the long simulations
    try:
        if "drift" in chosen:
            drift_results(drift_folder)
        if "response" in chosen:
            response(args.corner)
        if "two_pole" in chosen:
            two_pole(args.corner)
        if "wakeup" in chosen:
            wakeup(args.corner, args.redraw)
        if "drift" in chosen:
            drift(drift_folder)
        if "compression" in chosen:
            compression(args.corner)
    except (PlotError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
