#!/usr/bin/env python3
"""Model bench: fits the Verilog-A core to the transistors at one corner, compares the bandwidths
at the trimmed codes, and takes the large-signal records from the model."""

import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gustel import measure, records, spice  # noqa: E402
from gustel.macro import FINE_POINTS, FIXTURE, SWEEP, Macro, code_lines, fixture_text, print_figures  # noqa: E402
from model import fit  # noqa: E402

OSDI = spice.ROOT / "build" / "gustel.osdi"
CARD = "gustel_fit"

# admittance sweeps around the trimmed centre
CORE_POINTS = 11
BUFFER_POINTS = 23

# large-signal drive, differential amplitudes in V
DRIVE_FREQUENCY = 2.44e9
# pair and array amplitudes of each run. The upper two compress the array by about 1 and 5 %
# and the pair by about 1.5 and 6 %, which brackets what the records ask of them.
LEVELS = {"small": (5e-3, 5e-3), "level0": (0.06, 0.07), "level1": (0.12, 0.14)}
DRIVE_STOP = 7e-9
DRIVE_PERIODS = 10
DRIVE_STEP = 4e-12
DRIVE_OPTIONS = ".options method=gear reltol=1e-5 vntol=1n abstol=1e-12"

# Direct Newton fails at most codes of the Q array, alone or in the core, and wastes about 100
# iterations before gmin stepping takes over, so these operating points start with gmin stepping.
# Source stepping was quicker still, but at slow_cold it put the core at qc 6 on another point,
# up to 2.5e-4 away in conductance.
GMIN_STEPPING = ".options noopiter"

# bias release
RELEASE = 5e-9
SETTLE_STOP = 60e-9
SETTLE_STEP = 50e-12

# model transients
MODEL_STEP = 2e-12
# Only the last 26 ns of each run are written, a nanosecond more than the records' window. The
# time steps are exactly those of a run that writes every point.
MODEL_KEPT = records.WINDOW + 1e-9
# The model decks use only the kit's capacitor and resistor, so their header leaves out the other
# libraries. Loading the MOS library took a fifth of each record run.
UNUSED_LIBRARIES = re.compile(r"mos|hbt|dio|bondpad", re.I)
CHECK_DBM = -60.0
CHECK_STOP = 90e-9
CHECK_WINDOW = 25e-9
CHECK_LIMIT_DB = 0.2

# the vg_in driver's sense pin joins vg_in, as in the macro top
JOINED = {"vg_sense": "vg_in"}


# netlist pieces

def _joined(text):
    return re.sub(r"\n\s*\+", " ", text)


def subckt_ports(text, cell):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)", _joined(text), re.I | re.M)
    if not match:
        raise spice.SimulationError(f"no subcircuit {cell} in the cell netlist")
    return [word for word in match[1].split() if "=" not in word]


def subckt_text(text, cell):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s.*?^\s*\.ends\b[^\n]*", text, re.I | re.M | re.S)
    if not match:
        raise spice.SimulationError(f"no subcircuit {cell} in the cell netlist")
    return match[0]


def instance(text, cell, label, nets):
    """An instance line of a cell with its ports taken by name from nets."""
    wired = []
    for port in subckt_ports(text, cell):
        net = nets.get(port, nets.get(JOINED.get(port, "")))
        if net is None:
            raise spice.SimulationError(f"{cell}: no net given for port {port}")
        wired.append(net)
    return f"{label} {' '.join(wired)} {cell}"


def fixture_lines(*names):
    """Lines of the bench fixture by element name, each exactly once."""
    lines = fixture_text().splitlines()
    found = []
    for name in names:
        matches = [line for line in lines if line.split()[:1] == [name]]
        if len(matches) != 1:
            raise spice.SimulationError(f"{FIXTURE.name}: {len(matches)} lines for {name}")
        found += matches
    return found


def fixture_without(*names):
    """The fixture text with the named elements taken out, each exactly once."""
    lines = fixture_text().splitlines()
    for name in names:
        if sum(line.split()[:1] == [name] for line in lines) != 1:
            raise spice.SimulationError(f"{FIXTURE.name}: expected one line for {name}")
    return "\n".join(line for line in lines if line.split()[:1] not in [[name] for name in names]) + "\n"


REFERENCE = ("vsupply", "valwayson", "iref", "xrefdiode", "xrefmirror")
SOURCE = ("esourcep", "esourcen", "rsourcep", "rsourcen")
LOAD = ("xloadp", "xloadn", "xloadr")


def code_sources(prefix, width, code, vdd):
    return [f"v{prefix}{bit} {prefix}{bit} 0 dc {vdd * ((code >> bit) & 1)}" for bit in reversed(range(width))]


def code_alters(prefix, width, code, vdd):
    return [f"alter v{prefix}{bit} dc={vdd * ((code >> bit) & 1)}" for bit in reversed(range(width))]


def bracket_codes(code, top, reach=2):
    """Codes either side of code at reach, or two on one side at the ends of the range."""
    below = [value for value in (code - reach, code - 1) if value >= 0][:1]
    above = [value for value in (code + reach, code + 1) if value <= top][:1]
    if below and above:
        return below + above
    if above:
        return [code + reach, code + 2 * reach]
    return [code - 2 * reach, code - reach]


# the fit

class Fitter:
    def __init__(self, macro, fc, qc, centre, bandwidth):
        self.macro = macro
        self.session = macro.session
        self.folder = self.session.folder
        self.vdd = macro.vdd
        self.fc, self.qc = fc, qc
        self.centre, self.bandwidth = centre, bandwidth
        self.cells = self.session.cells.read_text()
        self.figures = {}

    def simulate(self, body, name, title, outputs=()):
        """One run in the session; output files left by an earlier run are removed first."""
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        return self.session.run(body, name=name, title=title)

    def blocks(self, pd="vpd pd 0 0"):
        """Supplies, the fixture's reference and the bias block."""
        bias = instance(self.cells, "gustel_bias", "xbias", {
            "ibias": "ibias", "pd": "pd", "bn_gm": "bn_gm", "bn_q": "bn_q", "bn_buf": "bn_buf",
            "vg_in": "vg_in", "vdd": "vdd", "vss": "0"})
        return [".param fcode=0 qcode=0", *fixture_lines(*REFERENCE), pd, bias]

    def array(self, lp, ln):
        nets = {"lp": lp, "ln": ln, "bn_q": "bn_q", "pd": "pd", "vdd": "vdd", "vss": "0"}
        nets.update({f"qc{bit}": f"qc{bit}" for bit in range(6)})
        return instance(self.cells, "gustel_qarray", "xqarray", nets)

    def pair(self, lp, ln):
        return instance(self.cells, "gustel_gm", "xgm", {
            "inp": "inp", "inn": "inn", "lp": lp, "ln": ln, "bn_gm": "bn_gm", "vg_in": "vg_in",
            "pd": "pd", "vdd": "vdd", "vss": "0"})

    def buffer(self, lp, ln):
        return instance(self.cells, "gustel_buffer", "xbuffer", {
            "lp": lp, "ln": ln, "outp": "outp", "outn": "outn", "bn_buf": "bn_buf", "pd": "pd",
            "vdd": "vdd", "vss": "0"})

    # assembled core, coil removed
    def core(self):
        fixture = self.folder / "fixture_core.spice"
        fixture.write_text(fixture_without("xcoil"))
        pairs = [(fc, qc) for fc in sorted({max(self.fc - 1, 0), self.fc, min(self.fc + 1, 31)})
                 for qc in bracket_codes(self.qc, 63)]
        low, high = self.centre - self.bandwidth / 2, self.centre + self.bandwidth / 2
        control = []
        for fc, qc in pairs:
            control += code_lines(fc, qc, self.vdd)
            control += [
                f"ac lin {CORE_POINTS} {low} {high}",
                "let y = (i(vln) - i(vlp)) / 2",
                f"wrdata core_{fc}_{qc}.txt real(y) imag(y)",
            ]
        body = "\n".join([
            ".param fcode=0 qcode=0",
            f".include {fixture}",
            GMIN_STEPPING,
            "vpd pdsrc 0 0",
            "vemf emf 0 dc 0 ac 0",
            f"vlp lp 0 dc {self.vdd} ac 0.5",
            f"vln ln 0 dc {self.vdd} ac 0.5 180",
            ".control", "set wr_vecnames", "set wr_singlescale", *control, ".endc",
        ])
        self.simulate(body, "model_core", "gustel core admittance, coil removed",
                      [f"core_{fc}_{qc}.txt" for fc, qc in pairs])
        points = []
        for fc, qc in pairs:
            table = spice.read_table(self.folder / f"core_{fc}_{qc}.txt")
            points.append(fit.CorePoint(fc, qc, table["frequency"], table["real(y)"] + 1j * table["imag(y)"]))
        return points

    # Q array and bank over their codes, at the trimmed centre
    def bias_voltage(self):
        """bn_q from the bias block alone. The code runs hold bn_q there with a source, because
        the bias block in the same run put each code's operating point into 1.5 s of gmin stepping."""
        body = "\n".join([*self.blocks(), ".control", "op", "let bias = v(bn_q)", 'echo "bn_q_v = $&bias"', ".endc"])
        text = self.simulate(body, "model_bias", "gustel bias block operating point")
        return self.read(spice.values(text), "bn_q_v")

    def code_sweep(self, prefix, width, cell_line, extra, name, title):
        """The lp-ln admittance of one block at every code, lp and ln held at vdd."""
        control = []
        for code in range(2 ** width):
            control += code_alters(prefix, width, code, self.vdd)
            control += self.admittance_lines(f"v{name}", f"{name}_{code}")
        body = "\n".join([
            f"vsupply vdd 0 {self.vdd}",
            "vpd pd 0 0",
            *extra,
            f"v{name}p lp 0 dc {self.vdd} ac 0.5",
            f"v{name}n ln 0 dc {self.vdd} ac 0.5 180",
            *code_sources(prefix, width, 0, self.vdd),
            cell_line,
            ".control", *control, ".endc",
        ])
        found = spice.values(self.simulate(body, f"model_{name}", title))
        return {code: (self.read(found, f"{name}_{code}_re"), self.read(found, f"{name}_{code}_im"))
                for code in range(2 ** width)}

    def array_codes(self, bias):
        held = [f"vbias bn_q 0 {bias:.9g}", GMIN_STEPPING]
        table = self.code_sweep("qc", 6, self.array("lp", "ln"), held, "array", "gustel Q array over its codes")
        return fit.fit_bits({code: real for code, (real, _) in table.items()}, 6)

    def bank_codes(self):
        bank = instance(self.cells, "gustel_capbank", "xbank", {
            "lp": "lp", "ln": "ln", "pd": "pd", "vdd": "vdd", "vss": "0",
            **{f"fc{bit}": f"fc{bit}" for bit in range(5)}})
        table = self.code_sweep("fc", 5, bank, [], "bank", "gustel capacitor bank over its codes")
        omega = 2 * math.pi * self.centre
        conductance = {code: real for code, (real, _) in table.items()}
        capacitance = {code: imag / omega for code, (_, imag) in table.items()}
        return fit.fit_bits(conductance, 5), fit.fit_bits(capacitance, 5)

    def admittance_lines(self, source, tag):
        """One AC point at the centre; the lp-ln admittance of a pair of sources driven +-0.5."""
        return [
            f"ac lin 1 {self.centre} {self.centre}",
            f"let y = (i({source}n) - i({source}p)) / 2",
            "let yre = real(y)",
            "let yim = imag(y)",
            f'echo "{tag}_re = $&yre"',
            f'echo "{tag}_im = $&yim"',
            "destroy",
        ]

    @staticmethod
    def read(found, name):
        if name not in found:
            raise spice.SimulationError(f"no value for {name} in the log")
        return found[name]

    # input pair and Q array driven hard, buffer into the mixer load
    def drive(self):
        nets = self.blocks()
        body = "\n".join([
            *nets,
            DRIVE_OPTIONS,
            GMIN_STEPPING,
            *fixture_lines(*SOURCE),
            f"vemf emf 0 dc 0 ac 0 sin(0 0 {DRIVE_FREQUENCY})",
            f"vgmp gmp 0 dc {self.vdd}",
            f"vgmn gmn 0 dc {self.vdd}",
            self.pair("gmp", "gmn"),
            f"varrp lp 0 dc {self.vdd} ac 0 sin({self.vdd} 0 {DRIVE_FREQUENCY})",
            f"varrn ln 0 dc {self.vdd} ac 0 sin({self.vdd} 0 {DRIVE_FREQUENCY})",
            *code_sources("qc", 6, self.qc, self.vdd),
            self.array("lp", "ln"),
            f"vbufp bufp 0 dc {self.vdd} ac 0",
            f"vbufn bufn 0 dc {self.vdd} ac 0 180",
            self.buffer("bufp", "bufn"),
            *fixture_lines(*LOAD),
            ".control",
            "set wr_vecnames",
            "set wr_singlescale",
            "op",
            "let common = (v(outp) + v(outn)) / 2",
            'echo "out_common = $&common"',
            # buffer
            "alter @vbufp[acmag]=0.5",
            "alter @vbufn[acmag]=0.5",
            f"ac lin {BUFFER_POINTS} {SWEEP[0]} {SWEEP[1]}",
            "let h = v(outp) - v(outn)",
            "wrdata buffer_ac.txt mag(h)",
            "alter @vbufp[acmag]=0",
            "alter @vbufn[acmag]=0",
            # input admittance at the centre
            "alter @vemf[acmag]=1",
            f"ac lin 1 {self.centre} {self.centre}",
            "let vin = v(inp) - v(inn)",
            "let iin = ((v(sourcep) - v(inp)) - (v(sourcen) - v(inn))) / 100",
            "let yin = iin / vin",
            "wrdata pair_ac.txt real(yin) imag(yin)",
            "alter @vemf[acmag]=0",
        ]
            + self.drive_runs()
            + [".endc"])
        outputs = ["buffer_ac.txt", "pair_ac.txt"] + [f"drive_{name}.txt" for name in LEVELS]
        return self.simulate(body, "model_drive", "gustel input pair, Q array and buffer", outputs)

    def drive_runs(self):
        """The amplitudes are altered on the sources, because alterparam needs a reset, which
        parses the whole netlist again."""
        lines = []
        for name, (pair, array) in LEVELS.items():
            lines += [
                f"alter @vemf[sin] = [ 0 {pair} {DRIVE_FREQUENCY} ]",
                f"alter @varrp[sin] = [ {self.vdd} {array / 2} {DRIVE_FREQUENCY} ]",
                f"alter @varrn[sin] = [ {self.vdd} {-array / 2} {DRIVE_FREQUENCY} ]",
                f"tran {DRIVE_STEP} {DRIVE_STOP} 0 {DRIVE_STEP}",
                "let vpins = v(inp) - v(inn)",
                "let ipair = (i(vgmp) - i(vgmn)) / 2",
                "let varray = v(lp) - v(ln)",
                "let iarray = (i(varrn) - i(varrp)) / 2",
                f"wrdata drive_{name}.txt vpins ipair varray iarray",
                "destroy",
            ]
        return lines

    def drive_results(self, text):
        """Gin, Iin, Cin, Rin, the array's knee at the trimmed code, Abuf, f_out and Vout."""
        common = self.read(spice.values(text), "out_common")

        buffer = spice.read_table(self.folder / "buffer_ac.txt")
        gain, pole = fit.fit_pole(buffer["frequency"], buffer["mag(h)"])

        pair = spice.read_table(self.folder / "pair_ac.txt")
        capacitance = pair["imag(yin)"][0] / (2 * math.pi * self.centre)
        conductance = pair["real(yin)"][0]
        if not conductance > 0 or not capacitance >= 0:
            raise fit.FitError(f"input admittance {conductance:.3g} S and {capacitance:.3g} F")

        runs = {name: spice.read_table(self.folder / f"drive_{name}.txt") for name in LEVELS}
        pair_points, array_points = {}, {}
        for name, run in runs.items():
            volts = fit.fundamental(run["time"], run["vpins"], DRIVE_FREQUENCY, DRIVE_PERIODS)
            amps = fit.fundamental(run["time"], run["ipair"], DRIVE_FREQUENCY, DRIVE_PERIODS)
            pair_points[name] = (abs(volts), abs(amps))
            volts = fit.fundamental(run["time"], run["varray"], DRIVE_FREQUENCY, DRIVE_PERIODS)
            amps = fit.fundamental(run["time"], run["iarray"], DRIVE_FREQUENCY, DRIVE_PERIODS)
            array_points[name] = (abs(volts), -(amps / volts).real * abs(volts))

        pair_small = pair_points["small"][1] / pair_points["small"][0]
        array_small = array_points["small"][1] / array_points["small"][0]
        pair_limit = fit.fit_limit(pair_small, [pair_points[name][0] for name in ("level0", "level1")],
                                   [pair_points[name][1] for name in ("level0", "level1")])
        array_limit = fit.fit_limit(array_small, [array_points[name][0] for name in ("level0", "level1")],
                                    [array_points[name][1] for name in ("level0", "level1")])
        for name in ("level0", "level1"):
            volts, amps = pair_points[name]
            self.figures[f"pair_{name}_compression_pct"] = (1 - amps / (pair_small * volts)) * 100
            volts, amps = array_points[name]
            self.figures[f"array_{name}_compression_pct"] = (1 - amps / (array_small * volts)) * 100
        self.figures["pair_limit_spread_pct"] = (max(pair_limit.each) / min(pair_limit.each) - 1) * 100
        self.figures["array_limit_spread_pct"] = (max(array_limit.each) / min(array_limit.each) - 1) * 100
        self.figures["array_drive_g_us"] = array_small * 1e6
        return {
            "Gin": pair_small,
            "Iin": pair_limit.limit,
            "Cin": capacitance,
            "Rin": 1 / conductance,
            "knee": array_limit.limit / array_small,
            "array_drive_g": array_small,
            "Abuf": gain,
            "f_out": pole,
            "Vout": common,
        }

    # bias block released from power-down, its blocks as loads
    def settling(self):
        body = "\n".join([
            *self.blocks(f"vpd pdsrc 0 pulse({self.vdd} 0 {RELEASE} 100p 100p 1 2)"),
            "rpd pdsrc pd 1k",
            ".options method=gear",
            *fixture_lines(*SOURCE),
            "vemf emf 0 0",
            f"vtankp lp 0 dc {self.vdd}",
            f"vtankn ln 0 dc {self.vdd}",
            self.pair("lp", "ln"),
            *code_sources("qc", 6, self.qc, self.vdd),
            self.array("lp", "ln"),
            self.buffer("lp", "ln"),
            *fixture_lines(*LOAD),
            ".control",
            "set wr_vecnames",
            "set wr_singlescale",
            "save bn_gm bn_q bn_buf vg_in",
            f"tran {SETTLE_STEP} {SETTLE_STOP} 0 {SETTLE_STEP}",
            "wrdata settling.txt v(bn_gm) v(bn_q) v(bn_buf) v(vg_in)",
            ".endc",
        ])
        self.simulate(body, "model_settling", "gustel bias release", ["settling.txt"])
        table = spice.read_table(self.folder / "settling.txt")
        constants = {}
        for line in ("bn_gm", "bn_q", "bn_buf", "vg_in"):
            constants[line] = fit.settling_constant(table["time"], table[f"v({line})"], RELEASE)
            self.figures[f"{line}_tau_ns"] = constants[line] * 1e9
        return max(constants.values())

    def run(self):
        """Every fit run, two ngspice processes at a time, then the parameters."""
        def small():
            array_g = self.array_codes(self.bias_voltage())
            bank_g, bank_c = self.bank_codes()
            return self.settling(), array_g, bank_g, bank_c, self.core()

        # the drive runs about as long as the rest together
        with ThreadPoolExecutor(max_workers=2) as pool:
            driven = pool.submit(lambda: self.drive_results(self.drive()))
            measured = pool.submit(small)
            drive, (tau, array_g, bank_g, bank_c, points) = driven.result(), measured.result()
        core = fit.fit_core(points, bank_c, bank_g, array_g, (self.fc, self.qc))

        scale = core.scale
        conductances = [-scale * weight for weight in array_g.weights]
        base = -scale * array_g.offset
        if base <= 0 or min(conductances) < 0:
            raise fit.FitError(f"Q array conductances of the wrong sign: base {base:.3g}, bits {conductances}")
        knee = drive["knee"]
        params = {
            "Gin": drive["Gin"], "Iin": drive["Iin"], "Cin": drive["Cin"], "Rin": drive["Rin"],
            "C0": core.C0, **{f"Cf{bit}": value for bit, value in enumerate(bank_c.weights)}, "Cq": core.Cq,
            "G_core": core.G_core, **{f"Gf{bit}": value for bit, value in enumerate(bank_g.weights)},
            "Gq_base": base, **{f"Gq{bit}": value for bit, value in enumerate(conductances)},
            "Iq_base": base * knee, **{f"Iq{bit}": value * knee for bit, value in enumerate(conductances)},
            "tau": tau, "Abuf": drive["Abuf"], "f_out": drive["f_out"], "Vout": drive["Vout"],
        }
        self.figures.update({
            "array_scale": scale,
            "array_bit_residual_us": array_g.worst * 1e6,
            "bank_bit_residual_us": bank_g.worst * 1e6,
            "bank_bit_residual_ff": bank_c.worst * 1e15,
            "core_residual_us": core.worst_g * 1e6,
            "core_residual_ff": core.worst_c * 1e15,
            "array_knee_v": knee,
            "array_drive_ratio": drive["array_drive_g"] / -(scale * array_g.at(self.qc)),
        })
        return params


# the fitted model in ngspice

class FittedModel:
    """The compiled model with one corner's parameters, on the fixture's source, coil and load."""

    def __init__(self, session, params, fc, qc):
        if not OSDI.exists():
            raise spice.SimulationError(f"{OSDI} is missing: build it with make model")
        self.session = session
        self.params = dict(params)
        self.fc, self.qc = fc, qc
        self.folder = session.folder / "model"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count = 0
        self.counting = threading.Lock()
        self.card = self.folder / f"{CARD}.spice"
        self.card.write_text(self.card_text())
        self.coil = subckt_text(session.cells.read_text(), "gustel_coil")
        self.header = self.folder / "header_model.spice"
        self.header.write_text(self.header_text(session.header.read_text()))

        # The model's reference pin is a resistor, so an ideal 20 uA source stands in for the
        # PSP mirror, which would make every record transient nearly three times as slow.
        fixture = fixture_without("iref", "xrefdiode", "xrefmirror")
        self.fixture = self.folder / "fixture_model.spice"
        self.fixture.write_text(fixture + "iref aon ibias 20u\n")

        self.env = dict(os.environ)
        self.env["SPICE_USERINIT_DIR"] = str(self.folder)
        (self.folder / ".spiceinit").write_text(self.init_lines())

    def card_text(self):
        lines = [f"* {CARD}: Verilog-A core fitted at {self.session.corner}, trimmed codes fc {self.fc} qc {self.qc}",
                 f".model {CARD} gustel"]
        lines += [f"+ {name.lower()}={value:.9g}" for name, value in self.params.items()]
        lines += [
            "",
            "* drop-in for the transistor macro top",
            ".subckt gustel inp inn outp outn lp ln fc4 fc3 fc2 fc1 fc0 qc5 qc4 qc3 qc2 qc1 qc0 pd ibias vdd vss",
            f"ncore inp inn outp outn lp ln fc4 fc3 fc2 fc1 fc0 qc5 qc4 qc3 qc2 qc1 qc0 pd ibias vdd vss {CARD}",
            ".ends gustel",
            "",
        ]
        return "\n".join(lines)

    @staticmethod
    def header_text(text):
        """The corner header without its transistor, HBT, diode and pad libraries."""
        kept = []
        for line in text.splitlines():
            words = line.split()
            library = len(words) > 1 and words[0].lower() in (".lib", ".include", ".inc")
            if library and UNUSED_LIBRARIES.search(Path(words[1]).name):
                continue
            kept.append(line)
        return "\n".join(kept) + "\n"

    @staticmethod
    def init_lines():
        given = os.environ.get("SPICE_USERINIT_DIR")
        if given:
            path = Path(given) / ".spiceinit"
            if not path.exists():
                raise spice.SimulationError(f"SPICE_USERINIT_DIR names {given}, which holds no .spiceinit")
            text = path.read_text()
        else:
            text = spice.init_lines()
        return text.rstrip("\n") + f"\nosdi {OSDI}\n"

    def deck(self, fc, qc, sources, control, title):
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            self.coil,
            f".include {self.card}",
            f".param fcode={fc} qcode={qc}",
            f".include {self.fixture}",
            *sources,
            ".control",
            "set wr_vecnames",
            "set wr_singlescale",
            *control,
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, fc, qc, sources, control, title):
        """Run one model deck; control may name its output file {out}. Returns that file's table.
        Two threads may call it at once."""
        with self.counting:
            self.count += 1
            name = f"model{self.count}"
        output = self.folder / f"{name}.txt"
        output.unlink(missing_ok=True)
        control = [line.replace("{out}", output.name) for line in control]
        spice.run_deck(self.deck(fc, qc, sources, control, title), self.folder, name, self.env)
        table = spice.read_table(output)
        output.unlink()
        return table

    def ac(self, fc=None, qc=None, low=SWEEP[0], high=SWEEP[1], points=FINE_POINTS):
        fc = self.fc if fc is None else fc
        qc = self.qc if qc is None else qc
        return self.simulate(fc, qc, ["vpd pdsrc 0 0", "vemf emf 0 dc 0 ac 1"], [
            f"ac lin {points} {low} {high}",
            "let pins = v(outp,outn) / v(inp,inn)",
            "let source = v(outp,outn) / v(emf)",
            "wrdata {out} mag(pins) mag(source)",
        ], "gustel model AC")

    def run(self, tones, stop):
        """Transient of the model at the trimmed codes with tones (frequency, EMF amplitude) on the
        source; times and v(outp,outn) over the last MODEL_KEPT of the run."""
        sources = ["vpd pdsrc 0 0", spice.TRANSIENT_OPTIONS]
        if not tones:
            sources.append("vemf emf 0 0")
        for index, (frequency, amplitude) in enumerate(tones):
            upper = "emf" if index == 0 else f"tone{index}"
            lower = "0" if index == len(tones) - 1 else f"tone{index + 1}"
            sources.append(f"vemf{index} {upper} {lower} dc 0 sin(0 {amplitude:.12g} {frequency:.12g})")
        table = self.simulate(self.fc, self.qc, sources, [
            "save outp outn",
            f"tran 1p {stop} {max(stop - MODEL_KEPT, 0):.12g} {MODEL_STEP}",
            "wrdata {out} v(outp,outn)",
        ], "gustel model transient")
        return table["time"], table["v(outp,outn)"]


def check_transient(model, centre):
    """Model transient at a low level against its own AC gain at its centre, in dB."""
    amplitude = math.sqrt(8 * 100.0 * 1e-3 * 10 ** (CHECK_DBM / 10))
    times, values = model.run([(centre, amplitude)], CHECK_STOP)
    tone = abs(fit.fundamental(times, values, centre, int(CHECK_WINDOW * centre))) / amplitude
    ac = model.ac(low=centre, high=centre, points=1)
    return abs(20 * math.log10(tone) - 20 * math.log10(ac["mag(source)"][0]))


@dataclass
class ModelFit:
    """The transistors' figures at the trimmed codes, the model fitted there, its AC passband and
    its transient's gain error against AC (dB)."""
    model: FittedModel
    fitter: Fitter
    transistors: dict
    response: dict
    centre: float
    bandwidth: float
    tran_error: float

    @property
    def bandwidth_error_pct(self):
        reference = self.transistors["bandwidth"]
        return abs(self.bandwidth - reference) / reference * 100


def fit_model(macro):
    """Trim, fit and load the model at the trimmed codes. Each caller judges tran_error itself.
    The trim's ngspice session is closed before the fit starts its own runs."""
    _, result = macro.trim()
    fc, qc = result.fc, result.qc
    transistors = macro.figures_at(fc, qc)
    macro.close()

    fitter = Fitter(macro, fc, qc, transistors["centre"], transistors["bandwidth"])
    model = FittedModel(macro.session, fitter.run(), fc, qc)

    response = model.ac()
    centre, bandwidth, _ = measure.passband(response["frequency"], response["mag(pins)"])
    return ModelFit(model, fitter, transistors, response, centre, bandwidth, check_transient(model, centre))


def main():
    if not OSDI.exists():
        raise spice.SimulationError(f"{OSDI} is missing: build it with make model")
    macro = Macro()
    fitted = fit_model(macro)
    model, transistors, centre = fitted.model, fitted.transistors, fitted.centre
    fc, qc = model.fc, model.qc
    gain = measure.gain_at(fitted.response["frequency"], fitted.response["mag(source)"], centre)
    tran_error = fitted.tran_error

    print_figures({
        "bw_error_pct": fitted.bandwidth_error_pct,
        "model_center_mhz": centre / 1e6,
        "model_bw_mhz": fitted.bandwidth / 1e6,
        "transistor_bw_mhz": transistors["bandwidth"] / 1e6,
        "model_source_gain_db": gain,
        "transistor_source_gain_db": transistors["source_gain_db"],
        "model_tran_ac_error_db": tran_error,
        **model.params,
        **fitted.fitter.figures,
        **macro.context(fc, qc, transistors["centre"]),
    })
    print(f"note: model parameters in {model.card}")

    # The records rest on the model's transients, so they are not taken when those disagree with AC.
    if tran_error > CHECK_LIMIT_DB:
        print(f"model: transient and AC gains differ by {tran_error:.3f} dB, over {CHECK_LIMIT_DB} dB")
        sys.exit(1)

    # large-signal records on the model, two runs at a time (gustel/records.py)
    reasons = {}
    print_figures(records.measure_all(model.run, centre, reasons, workers=2))
    for name, reason in reasons.items():
        print(f"note: {name}: {reason}")
    print(f"note: {model.count} model runs")


if __name__ == "__main__":
    main()
