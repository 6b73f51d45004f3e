#!/usr/bin/env python3
"""Each block's own deck and the macro trim at the crossing corners of benches/crossings.toml."""

import argparse
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustel import spice  # noqa: E402
from gustel.macro import Macro, code_lines  # noqa: E402

BLOCKS = ["gustel_bias", "gustel_gm", "gustel_capbank", "gustel_qarray", "gustel_buffer"]

# figures worth a row in the record, per run
FIGURES = {
    "gustel_bias": ["bn_gm_ua_per_um", "bn_q_ua_per_um", "bn_buf_ua_per_um", "gm_tail_ua", "q_tail_ua",
                    "buf_tail_ua", "bn_gm_settle_ns", "bn_q_settle_ns", "bn_buf_settle_ns", "gate_settle_ns",
                    "q_overshoot_pct", "ibias_v", "idd_pd_na"],
    "gustel_gm": ["tail_margin_v", "pair_margin_v", "tail_ma", "gm_diff_ms", "gout_diff_ms", "gate_loss_db"],
    "gustel_capbank": ["range_mhz", "step_max_mhz", "step_min_mhz", "gmax_us", "wake_ns", "leak31_ua"],
    "gustel_qarray": ["g_code0", "g_code63", "lsb_us", "step_1_2_lsb", "step_3_4_lsb", "tail_margin_mv",
                      "idd_code63_ma", "leak_code63_na"],
    "gustel_buffer": ["out_dc_v", "sink_margin_v", "follower_margin_v", "gain_db", "gin_diff_ms", "idd_ma",
                      "idd_pd_na"],
    "headroom": ["vg_target_v", "vg_in_v", "gm_tail_margin_v", "gm_pair_margin_v", "gm_tail_ua", "gm_device_ms",
                 "buf_sink_margin_v"],
    "trim": ["fcode", "qcode", "center_mhz", "bw_mhz", "gain_db", "rejection_db", "osc_margin_codes",
             "bw_code0_mhz", "bw_code63_mhz", "freq_step_mhz", "q_step_mhz", "power_mw", "nf_db",
             "corner_vdd", "corner_temp_c", "mos_devices"],
}

# (run, figure, low, high, what): rows of the specification first, then the design plan's budgets
CHECKS = [
    ("trim", "center_mhz", 2430, 2450, "row center"),
    ("trim", "bw_mhz", 50, 70, "row bandwidth"),
    ("trim", "rejection_db", 14, None, "row rejection"),
    ("trim", "osc_margin_codes", 3, None, "budget: trimmed qc 3 codes below oscillation"),
    ("trim", "bw_code0_mhz", 75, None, "budget: code 0 at least 75 MHz wide"),
    ("headroom", "gm_tail_margin_v", 0.05, None, "budget: 50 mV headroom"),
    ("headroom", "gm_pair_margin_v", 0.05, None, "budget: 50 mV headroom"),
    ("headroom", "buf_sink_margin_v", 0.05, None, "budget: 50 mV headroom"),
    ("gustel_gm", "tail_margin_v", 0.05, None, "budget: 50 mV headroom"),
    ("gustel_gm", "pair_margin_v", 0.05, None, "budget: 50 mV headroom"),
    ("gustel_qarray", "tail_margin_mv", 50, None, "budget: 50 mV headroom"),
    ("gustel_buffer", "sink_margin_v", 0.05, None, "budget: 50 mV headroom"),
    ("gustel_buffer", "follower_margin_v", 0.05, None, "budget: 50 mV headroom"),
    ("gustel_bias", "bn_gm_settle_ns", None, 20, "budget: bias lines within 1% by 20 ns"),
    ("gustel_bias", "bn_q_settle_ns", None, 20, "budget: bias lines within 1% by 20 ns"),
    ("gustel_bias", "bn_buf_settle_ns", None, 20, "budget: bias lines within 1% by 20 ns"),
    ("gustel_bias", "q_overshoot_pct", None, 2, "budget: tail overshoot at most 2%"),
    ("gustel_capbank", "wake_ns", None, 60, "budget: off-switch drains within 1% by 60 ns"),
    ("gustel_capbank", "step_max_mhz", None, 12.5, "budget: frequency step at most 12.5 MHz"),
]


# operating point of the macro at the trimmed codes, biased by its own bias block
HEADROOM = {
    "vg_target_v": "v(xdut.xbias.vgtarget)",
    "vg_in_v": "v(xdut.vg_in)",
    "gm_tail_margin_v": "v(xdut.xgm.taildrain) - @n.xdut.xgm.xtail.nsg13_lv_nmos[vdss]",
    "gm_pair_margin_v": "v(xdut.xgm.casp) - v(xdut.xgm.common) - @n.xdut.xgm.xpairp.nsg13_lv_nmos[vdss]",
    "gm_tail_ua": "@n.xdut.xgm.xtail.nsg13_lv_nmos[ids] * 1e6",
    "gm_device_ms": "@n.xdut.xgm.xpairp.nsg13_lv_nmos[gm] * 1e3",
    "buf_sink_margin_v": "v(outp) - @n.xdut.xbuffer.xsinkp.nsg13_lv_nmos[vdss]",
}


def headroom(corner, folder, fc, qc):
    """Headroom of the input pair and the follower sinks inside the macro at the trimmed codes.

    The gm deck biases vg_in from a bench replica, so only this run sees the bias block's own
    vg_in at the corner.
    """
    macro = Macro(spice.Session(folder, corner=corner))
    control = [*code_lines(fc, qc, macro.vdd), "op"]
    for name, expression in HEADROOM.items():
        control += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    text = macro.session.run(macro.body(macro.ac_sources(), control), name="headroom")
    (folder / "output.txt").write_text(text)
    return spice.values(text)


def crossing_corners():
    corners = tomllib.loads(spice.CROSSINGS.read_text())["corner"]
    locked = {corner["name"] for corner in tomllib.loads(spice.LIMITS.read_text())["corner"]}
    for corner in corners:
        spice.check_corner(corner)
        if corner["name"] in locked:
            raise SystemExit(f"crossings: {corner['name']} is a locked corner's name")
    return [corner["name"] for corner in corners]


def command(run, corner, folder):
    """Command line and environment of one run. The trim runs as `make trim` runs it."""
    env = {key: value for key, value in os.environ.items()
           if key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SPICE_USERINIT_DIR")}
    if run == "trim":
        env.update(SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder))
        return [sys.executable, "benches/trim.py"], env
    return [sys.executable, "-m", "gustel.blocks", run, "--corner", corner, "--out", str(folder)], env


def execute(job):
    run, corner, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    line, env = command(run, corner, folder)
    done = subprocess.run(line, cwd=spice.ROOT, env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "output.txt").write_text(text)
    figures = spice.values(done.stdout)
    status = "ok" if done.returncode == 0 else f"failed (exit {done.returncode})"
    print(f"crossings: {run} at {corner}: {status}", flush=True)
    finished = [(job, done.returncode, figures, text)]

    # the headroom point follows its own trim in the same worker
    if run == "trim":
        where = folder.parent / "headroom"
        try:
            found = headroom(corner, where, int(figures["fcode"]), int(figures["qcode"]))
            code, note = 0, ""
        except (KeyError, spice.SimulationError) as error:
            found, code, note = {}, 1, f"headroom: {error}"
        print(f"crossings: headroom at {corner}: {'ok' if code == 0 else 'failed'}", flush=True)
        finished.append((("headroom", corner, where), code, found, note))
    return finished


def judge(value, low, high):
    return value is not None and math.isfinite(value) and (low is None or value >= low) and \
        (high is None or value <= high)


def table(run, corners, results):
    lines = [f"| {run} | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for figure in FIGURES[run]:
        cells = []
        for corner in corners:
            value = results.get((run, corner), {}).get(figure)
            cells.append("missing" if value is None else f"{value:.4g}")
        lines.append(f"| {figure} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="run only this corner (any locked or crossing name)")
    parser.add_argument("--run", action="append", choices=BLOCKS + ["trim"], help="run only this block or the trim")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args()

    corners = args.corner or crossing_corners()
    for corner in corners:
        spice.check_corner(spice.corner_settings(corner))
    runs = args.run or BLOCKS + ["trim"]
    out = (spice.ROOT / args.out).resolve()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SPICE_USERINIT_DIR"):
        os.environ.pop(key, None)

    # trims first, so the long runs overlap the short ones
    jobs = [(run, corner, out / corner / run) for run in sorted(runs, key=lambda run: run != "trim")
            for corner in corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = [item for items in pool.map(execute, jobs) for item in items]

    results = {}
    problems = []
    for (run, corner, folder), code, figures, text in done:
        results[(run, corner)] = figures
        if code != 0:
            tail = text.strip().splitlines()[-1:] or ["no output"]
            problems.append(f"{run} at {corner} failed: {tail[0]} (see {folder / 'output.txt'})")
        for figure in FIGURES[run]:
            if code == 0 and figure not in figures:
                problems.append(f"{run} at {corner}: no fresh value of {figure}")

    shown = runs + ["headroom"] if "trim" in runs else runs
    misses = []
    rows_missed = False
    for run, figure, low, high, what in CHECKS:
        if run not in shown:
            continue
        for corner in corners:
            value = results.get((run, corner), {}).get(figure)
            if value is not None and not judge(value, low, high):
                misses.append(f"{run} at {corner}: {figure} = {value:.4g} ({what})")
                rows_missed |= what.startswith("row")

    report = [table(run, corners, results) for run in shown]
    report += ["Misses:\n" + ("\n".join(f"- {miss}" for miss in misses) or "- none")]
    report += ["Failed runs:\n" + ("\n".join(f"- {problem}" for problem in problems) or "- none")]
    text = "\n\n".join(report) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.md").write_text(text)
    print(text)
    if problems or rows_missed:
        sys.exit(1)


if __name__ == "__main__":
    main()
