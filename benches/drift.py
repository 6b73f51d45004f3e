#!/usr/bin/env python3
"""Drift with the codes held: trim at 1.20 V and 27 C, then move temperature and supply (either top)."""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustel import held as held_trim  # noqa: E402
from gustel import macro as macro_module  # noqa: E402
from gustel import macro2 as macro2_module  # noqa: E402
from gustel import measure, spice  # noqa: E402
from gustel.drift import edge, onset  # noqa: E402
from gustel.macro2 import for_top  # noqa: E402

# each MOS process with the passive corner the lock pairs it with
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
TRIM_VDD = held_trim.TRIM_VDD
TRIM_TEMP = int(held_trim.TRIM_TEMP)
TEMPERATURES = [-20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 85]
SUPPLIES = [1.08, 1.32]

# held-code sweeps resolve passbands down to a few MHz near the onset of oscillation
DRIFT_POINTS = 1101
# the two-pole's sweep at 1 MHz steps over its own span
DRIFT_POINTS2 = 701

# wake-up at the coldest point: release, then a ring-down kick, because ngspice devices are
# silent in transient and an unstable tank would otherwise wait for numerical noise to start
RELEASE = 5e-9
KICK_AFTER = 20e-9
KICK_AMPS = 100e-6
STOP = RELEASE + 400e-9
EARLY = RELEASE + 40e-9
LATE_FROM = STOP - 50e-9
# a held trim rings down when its late envelope is under this share of the envelope after the kick
RING_DOWN = 0.1

LEFT_OVER = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER",
             "SIGNOFF_DIR", "SPICE_USERINIT_DIR")


def define(process, vdd, temp):
    name = f"drift_{process}_{vdd:.2f}v_{temp}c".replace("-", "minus").replace(".", "p")
    settings = {"name": name, "process": process, "vdd": vdd, "temp": temp}
    if PASSIVES[process] != "typ":
        settings.update(res=PASSIVES[process], cap=PASSIVES[process], hbt=PASSIVES[process])
    return spice.define_corner(settings)


def macro_at(folder, top, process, vdd, temp, label=None):
    name = define(process, vdd, temp)
    return for_top(top, session=spice.Session(folder / (label or name), corner=name, top=top))


def held(macro, codes):
    """Centre, bandwidth, gain (and ripple) and the sign test at the held codes, from one AC run."""
    point = macro.evaluate([codes])[codes]
    row = {"vdd": macro.vdd, "temp": macro.temp}
    if point is None:
        return {**row, "measured": False}
    figures = macro.figures_at(*codes)
    row.update(measured=True, centre=figures["centre"] / 1e6, bandwidth=figures["bandwidth"] / 1e6,
               gain_db=figures["gain_db"], stable=point.stable)
    if "ripple_db" in figures:
        row["ripple_db"] = figures["ripple_db"]
    return row


def margin(search, codes):
    """Q codes from the held qc to the lowest that oscillates with the other codes held, negative
    when the held code oscillates (the held bench's count)."""
    lowest = held_trim.lowest_unstable(lambda qc: search.stable_at(held_trim.with_qc(codes, qc)), codes[1])
    return held_trim.osc_margin(lowest, codes[1])


def wake(macro, codes, centre):
    """Wake-up transient at held codes with a kick into the tank (tank 1 of the two-pole); the output
    envelope early and late."""
    sources = [
        f"vpd pdsrc 0 pulse({macro.vdd} 0 {RELEASE} 100p 100p 1 2)",
        "vemf emf 0 0",
        *macro.probe_sources(f"pulse(0 {KICK_AMPS} {RELEASE + KICK_AFTER} 1p 1p 20p)"),
    ]
    control = ["save outp outn", "{tran}", "wrdata wake.txt v(outp,outn)"]
    macro.session.run(macro.transient(codes, sources, control, STOP), name="wake")
    run = spice.read_table(macro.session.folder / "wake.txt")
    times, amplitude = measure.envelope(run["time"], run["v(outp,outn)"], centre)
    late = times >= LATE_FROM
    output = run["v(outp,outn)"][run["time"] >= LATE_FROM]
    early = measure.value_at(times, amplitude, EARLY)
    late_mean = float(np.mean(amplitude[late]))
    return {
        "envelope_early_v": early,
        "envelope_late_v": late_mean,
        "envelope_late_spread": float(np.ptp(amplitude[late]) / max(late_mean, 1e-30)),
        "output_peak_late_v": float(np.max(np.abs(output))),
        "rings_down": bool(late_mean < RING_DOWN * early),
    }


def run_process(top, process, out):
    folder = out / process
    record = {"top": top, "process": process, "passives": PASSIVES[process]}

    # trim on the trim bench's own grid
    trim_macro = macro_at(folder, top, process, TRIM_VDD, TRIM_TEMP, label="trim")
    search, result = trim_macro.trim()
    codes = tuple(trim_macro.codes_of(result))
    record.update(codes=list(codes), fcode=codes[0], qcode=codes[1], trim_centre=result.point.centre,
                  trim_bandwidth=result.point.bandwidth, trim_margin_codes=margin(search, codes))
    trim_macro.close()
    print(f"drift {top} {process}: trimmed codes {codes}, {result.point.centre:.1f} MHz, "
          f"{result.point.bandwidth:.1f} MHz", flush=True)

    macro_module.FINE_POINTS = DRIFT_POINTS
    sweep = macro2_module.SWEEP2
    macro2_module.SWEEP2 = (sweep[0], sweep[1], DRIFT_POINTS2)
    record["temperature"] = [held(macro_at(folder, top, process, TRIM_VDD, temp), codes) for temp in TEMPERATURES]
    record["supply"] = [held(macro_at(folder, top, process, vdd, TRIM_TEMP), codes) for vdd in SUPPLIES]

    coldest = min(TEMPERATURES)
    cold = macro_at(folder, top, process, TRIM_VDD, coldest, label="cold_codes")
    record["cold_margin_codes"] = margin(cold.search(), codes)
    cold.close()
    cold_row = record["temperature"][TEMPERATURES.index(coldest)]
    if not cold_row["measured"]:
        raise SystemExit(f"drift {top} {process}: no passband at {coldest} C")
    record["wake"] = wake(macro_at(folder, top, process, TRIM_VDD, coldest, label="wake_cold"), codes,
                          cold_row["centre"] * 1e6)
    (folder / "result.json").write_text(json.dumps(record, indent=1))
    return record


def code_text(record):
    names = ("fc", "qc", "nc")
    return " ".join(f"{name} {code}" for name, code in zip(names, record["codes"]))


def report(records):
    lines = []
    two_pole = any("ripple_db" in row for record in records for row in record["temperature"])
    for record in records:
        lines += [f"### {record['top']}, {record['process']} with {record['passives']} passives, trimmed "
                  f"{code_text(record)} ({record['trim_centre']:.1f} MHz, {record['trim_bandwidth']:.1f} MHz)",
                  "",
                  "| Temperature (C) | Supply (V) | Centre (MHz) | Bandwidth (MHz) | Gain (dB) |"
                  + (" Ripple (dB) |" if two_pole else "") + " Sign test |",
                  "|---|---|---|---|---|" + ("---|" if two_pole else "") + "---|"]
        for row in record["temperature"] + record["supply"]:
            if not row["measured"]:
                lines.append(f"| {row['temp']:g} | {row['vdd']:.2f} | not measured | | |" + (" |" if two_pole else "")
                             + " |")
                continue
            ripple = f" {row['ripple_db']:.2f} |" if two_pole else ""
            lines.append(f"| {row['temp']:g} | {row['vdd']:.2f} | {row['centre']:.1f} | {row['bandwidth']:.1f} | "
                         f"{row['gain_db']:.1f} |{ripple} {'stable' if row['stable'] else 'oscillates'} |")
        lines.append("")

    lines += ["### Limits of a held trim", "",
              "| Process | Cold edge (C) | Hot edge (C) | Low supply edge (V) | High supply edge (V) | "
              "Oscillation onset (C) | Codes to oscillation at 27 C | Codes to oscillation at -20 C | "
              "Envelope 40 ns after release at -20 C (mV) | Late envelope (mV) | Rings down |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        temps = [(row["temp"], row) for row in record["temperature"] if row["measured"]]
        base = next(row for temp, row in temps if temp == TRIM_TEMP)
        volts = sorted([(row["vdd"], row) for row in record["supply"] if row["measured"]] + [(TRIM_VDD, base)],
                       key=lambda pair: pair[0])
        cold, cold_why = edge(temps, TRIM_TEMP, -1)
        hot, hot_why = edge(temps, TRIM_TEMP, +1)
        low, low_why = edge(volts, TRIM_VDD, -1)
        high, high_why = edge(volts, TRIM_VDD, +1)
        start = onset(temps, TRIM_TEMP)

        def text(value, why, fmt, beyond):
            return f"beyond {beyond}" if value is None else f"{value:{fmt}} ({why})"

        wake_figures = record["wake"]
        lines.append(" | ".join([
            f"| {record['process']}",
            text(cold, cold_why, ".1f", min(TEMPERATURES)),
            text(hot, hot_why, ".1f", max(TEMPERATURES)),
            text(low, low_why, ".3f", min(SUPPLIES)),
            text(high, high_why, ".3f", max(SUPPLIES)),
            "none" if start is None else f"{start:.1f}",
            str(record["trim_margin_codes"]),
            str(record["cold_margin_codes"]),
            f"{wake_figures['envelope_early_v'] * 1e3:.3g}",
            f"{wake_figures['envelope_late_v'] * 1e3:.3g}",
            f"{'yes' if wake_figures['rings_down'] else 'no'} |",
        ]))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="gustel", choices=["gustel", "gustel2"], help="macro top")
    parser.add_argument("--process", choices=sorted(PASSIVES), help="one process alone, in this process")
    parser.add_argument("--out", help="results folder (default build/drift/TOP)")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args()
    for key in LEFT_OVER:
        os.environ.pop(key, None)
    out = (spice.ROOT / (args.out or f"build/drift/{args.top}")).resolve()

    if args.process:
        run_process(args.top, args.process, out)
        return

    # one child per process, so the sweep grid set after each trim stays in its own interpreter
    def child(process):
        (out / process).mkdir(parents=True, exist_ok=True)
        result = out / process / "result.json"
        result.unlink(missing_ok=True)
        done = subprocess.run([sys.executable, __file__, "--top", args.top, "--process", process, "--out", str(out)],
                              cwd=spice.ROOT, capture_output=True, text=True)
        (out / process / "output.txt").write_text(done.stdout + done.stderr)
        print(f"drift: {process} {'ok' if done.returncode == 0 else f'failed (exit {done.returncode})'}", flush=True)
        return process, done.returncode

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        finished = list(pool.map(child, ["tt", "ss", "ff"]))
    failed = [process for process, code in finished if code != 0]
    records = [json.loads((out / process / "result.json").read_text()) for process, code in finished if code == 0]
    text = report(records) if records else "no process finished\n"
    (out / "summary.md").write_text(text)
    print(text)
    unmeasured = [f"{record['process']} at {row['temp']:g} C, {row['vdd']:.2f} V" for record in records
                  for row in record["temperature"] + record["supply"] if not row["measured"]]
    for process in failed:
        print(f"drift: {process} failed, see {out / process / 'output.txt'}")
    for point in unmeasured:
        print(f"drift: no passband measured at {point}")
    ringing = [record["process"] for record in records if not record["wake"]["rings_down"]]
    for process in ringing:
        print(f"drift: {args.top} at {process} does not ring down after wake-up at {min(TEMPERATURES)} C")
    if failed or unmeasured or ringing:
        sys.exit(1)


if __name__ == "__main__":
    main()
