"""The assembled filter on its bench fixture: AC points, the trim and the shared transient set-up."""

import hashlib
import json
import math
import os
import re
import threading
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import measure, spice
from .trim import Point, Trim

FIXTURE = spice.ROOT / "benches" / "fixture.spice"
SWEEP = (1.9e9, 3.0e9)
FINE_POINTS = 276
PROBE_POINTS = 56
ROW_CENTRE = 2440.0
ROW_BANDWIDTH = 60.0

# The ring-down and wake-up benches start from the trim. Where the trim bench has already run on
# the same deck in the same signoff run, they take its codes and figures instead of trimming
# again, which saves one trim a run (about 1.7 CPU-minutes of the two-pole's). The trims are kept
# in the signoff run's own spec folder (spec/trims beside spec/BENCH/CORNER), which signoff empties
# at the start of every run, so nothing is taken from an earlier run; outside signoff nothing is
# kept. The file's name is a digest of all that decides the trim, so another deck, corner or
# search code finds no file.
KEPT_FOLDER = "trims"
RUN_FOLDER = "spec"
TRIM_SOURCES = ("gustel/macro.py", "gustel/macro2.py", "gustel/trim.py", "gustel/trim2.py",
                "gustel/measure.py", "gustel/spice.py")

# -45 dBm available from 100 ohm: EMF amplitude sqrt(8 R P)
TONE_DBM = -45.0
SOURCE_OHMS = 100.0
TONE_EMF = math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (TONE_DBM / 10))


def fixture_text(path=FIXTURE):
    """A fixture file with its .include lines replaced by the files they name."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            lines += fixture_text(Path(path).parent / words[1]).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def code_lines(fc, qc, vdd):
    """alter lines that set both codes on the fixture's pin sources."""
    lines = [f"alter vfc{4 - index} dc={vdd * bit}" for index, bit in enumerate(bits(fc, 5))]
    lines += [f"alter vqc{5 - index} dc={vdd * bit}" for index, bit in enumerate(bits(qc, 6))]
    return lines


def count_devices(session):
    """MOS instances in the cells and the macro top, as a sign that transistors were simulated."""
    text = session.cells.read_text() + (spice.ROOT / "circuits" / f"{session.top}.spice").read_text()
    return len(re.findall(r"^\s*x\S*\s.*\bsg13_lv_[np]mos\b", text, re.M | re.I))


class Macro:
    fixture = FIXTURE

    def __init__(self, session=None, vdd=None, temp=None):
        self.session = session or spice.Session()
        self.vdd = spice.supply(self.session.corner) if vdd is None else float(vdd)
        self.temp = spice.temperature(self.session.corner) if temp is None else float(temp)
        self.responses = {}
        self.pipe = None

    def parameters(self, fc=0, qc=0):
        return f".param fcode={fc} qcode={qc}"

    def body(self, sources, control, codes=()):
        return "\n".join([
            self.parameters(*codes),
            f".include {self.fixture}",
            *sources,
            ".control",
            "set wr_vecnames",
            "set wr_singlescale",
            *control,
            ".endc",
        ])

    def ac_sources(self):
        return ["vpd pdsrc 0 0", "vemf emf 0 dc 0 ac 1", "iprobe ln lp dc 0 ac 0"]

    def open(self):
        """The bench run's ngspice session for AC points, started on first use."""
        if self.pipe is None:
            # Direct Newton failed at every trim point tried, so the operating points go
            # straight to gmin stepping.
            sources = [*self.ac_sources(), ".options noopiter"]
            self.pipe = self.session.start(self.body(sources, []), name="points")
        return self.pipe

    def close(self):
        if self.pipe is not None:
            self.pipe.close()
            self.pipe = None

    def respond(self, pairs):
        """AC response at each (fc, qc); the sign test is left to stability()."""
        folder = self.session.folder
        commands = []
        for fc, qc in pairs:
            output = folder / f"ac_{fc}_{qc}.txt"
            output.unlink(missing_ok=True)
            commands += code_lines(fc, qc, self.vdd)
            commands += [
                "alter @vemf[acmag]=1", "alter @iprobe[acmag]=0",
                f"ac lin {FINE_POINTS} {SWEEP[0]} {SWEEP[1]}",
                "let pins = v(outp,outn) / v(inp,inn)",
                "let source = v(outp,outn) / v(emf)",
                f"wrdata {output.name} mag(pins) mag(source)",
                "destroy",
            ]
        self.open().command(commands)
        return {(fc, qc): self.read_point(fc, qc) for fc, qc in pairs}

    def read_point(self, fc, qc):
        ac = spice.read_table(self.session.folder / f"ac_{fc}_{qc}.txt")
        self.responses[(fc, qc)] = ac
        try:
            centre, bandwidth, _ = measure.passband(ac["frequency"], ac["mag(pins)"])
        except measure.MeasurementError:
            return None
        return Point(fc, qc, centre / 1e6, bandwidth / 1e6, None)

    def stability(self, point):
        """Sign test: the real part of the lp-ln impedance at the point's centre."""
        fc, qc = point.fc, point.qc
        output = self.session.folder / f"z_{fc}_{qc}.txt"
        output.unlink(missing_ok=True)
        self.open().command([
            *code_lines(fc, qc, self.vdd),
            "alter @vemf[acmag]=0", "alter @iprobe[acmag]=1",
            f"ac lin {PROBE_POINTS} {SWEEP[0]} {SWEEP[1]}",
            "let z = v(lp,ln)",
            f"wrdata {output.name} real(z) imag(z)",
            "destroy",
        ])
        probe = spice.read_table(output)
        centre = point.centre * 1e6
        impedance = complex(np.interp(centre, probe["frequency"], probe["real(z)"]),
                            np.interp(centre, probe["frequency"], probe["imag(z)"]))
        return measure.is_stable(impedance)

    def evaluate(self, pairs):
        """Response and sign test at each (fc, qc)."""
        found = self.respond(pairs)
        return {pair: point if point is None else replace(point, stable=self.stability(point))
                for pair, point in found.items()}

    def search(self):
        """A trim search on this macro's AC points, with its cache empty."""
        return Trim(self.respond, centre=ROW_CENTRE, bandwidth=ROW_BANDWIDTH, stability=self.stability)

    def trim(self):
        search = self.search()
        return search, search.run()

    def figures_at(self, fc, qc):
        """Centre gain, rejection at 200 MHz and the source-referred gain at the centre."""
        ac = self.responses[(fc, qc)]
        freq = ac["frequency"]
        centre, bandwidth, _ = measure.passband(freq, ac["mag(pins)"])
        return {
            "centre": centre,
            "bandwidth": bandwidth,
            "gain_db": measure.gain_at(freq, ac["mag(pins)"], centre),
            "source_gain_db": measure.gain_at(freq, ac["mag(source)"], centre),
            "rejection_db": measure.rejection(freq, ac["mag(pins)"], centre, 200e6),
        }

    def context(self, fc, qc, centre):
        """Figures every bench prints beside its own: where it trimmed and what it simulated."""
        return {
            "center_mhz": centre / 1e6,
            "fcode": fc,
            "qcode": qc,
            "corner_temp_c": self.temp,
            "corner_vdd": self.vdd,
            "mos_devices": count_devices(self.session),
        }

    def transient_body(self, fc, qc, sources, control, stop, step=None):
        """A transient deck body at fixed codes under the RF transient settings."""
        return self.transient_at(self.parameters(fc, qc), sources, control, stop, step)

    def transient_at(self, parameters, sources, control, stop, step=None):
        step = step or spice.MAX_STEP
        return "\n".join([
            parameters,
            spice.TRANSIENT_OPTIONS,
            f".include {self.fixture}",
            *sources,
            ".control",
            "set wr_vecnames",
            "set wr_singlescale",
            *[line.replace("{tran}", f"tran 1p {stop} 0 {step}") for line in control],
            ".endc",
        ])

    # The same transient benches serve both tops through these.
    def probe_sources(self, waveform):
        """The current probe across the tank that takes a pulse, driven by waveform."""
        return [f"iprobe ln lp {waveform}"]

    def trimmed(self):
        """The trimmed codes and the figures at them: the trim bench's where it has run on the
        same deck, else a trim here, which is then kept for the next bench."""
        kept = self.kept_trim()
        if kept is not None:
            print(f"note: codes and figures from the trim of the same deck in this signoff run "
                  f"({self.kept_path().parent})")
            return kept
        _, result = self.trim()
        codes = self.codes_of(result)
        figures = self.figures_at(*codes)
        self.close()
        self.keep_trim(codes, figures)
        return codes, figures

    def trim_key(self):
        """A digest of the deck the AC points load (comment lines left out, because signoff names
        the bench in the cells' first line), the supply and temperature, and the search's code."""
        session = self.session
        init = Path(os.environ.get("SPICE_USERINIT_DIR") or "/nonexistent") / ".spiceinit"
        decks = [session.header.read_text(), session.cells.read_text(),
                 (spice.ROOT / "circuits" / f"{session.top}.spice").read_text(),
                 fixture_text(self.fixture), "\n".join(self.ac_sources()),
                 init.read_text() if init.exists() else spice.init_lines()]
        digest = hashlib.sha256(f"{type(self).__name__} {self.vdd!r} {self.temp!r}".encode())
        for text in decks:
            lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
            digest.update("\n".join(lines).encode() + b"\0")
        for source in TRIM_SOURCES:
            digest.update((spice.ROOT / source).read_bytes() + b"\0")
        return digest.hexdigest()

    def kept_path(self):
        """Where this deck's trim is kept in the signoff run, or None outside a signoff run."""
        run = self.session.folder.parent.parent
        if run.name != RUN_FOLDER:
            return None
        return run / KEPT_FOLDER / f"{self.trim_key()}.json"

    def keep_trim(self, codes, figures):
        """Keep a trim for later benches of this signoff run on the same deck; written whole,
        because benches of one corner may run side by side."""
        path = self.kept_path()
        if path is None:
            return
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
        partial.write_text(json.dumps({"codes": [int(code) for code in codes],
                                       "figures": {name: float(value) for name, value in figures.items()}}))
        os.replace(partial, path)

    def kept_trim(self):
        """The kept codes and figures of a trim of this deck in this signoff run, or None."""
        path = self.kept_path()
        if path is None or not path.exists():
            return None
        try:
            kept = json.loads(path.read_text())
            return tuple(int(code) for code in kept["codes"]), {name: float(value) for name, value in kept["figures"].items()}
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            print(f"note: kept trim {path.name} unreadable ({error}); trimming again")
            return None

    def codes_of(self, result):
        return result.fc, result.qc

    def transient(self, codes, sources, control, stop, step=None):
        return self.transient_at(self.parameters(*codes), sources, control, stop, step)

    def context_at(self, codes, centre):
        return self.context(*codes, centre)

    def code_alters(self, fc, qc):
        return code_lines(fc, qc, self.vdd)

    def quiet_sources(self):
        return ["vpd pdsrc 0 0", "vemf emf 0 0", *self.probe_sources(0)]

    def power(self, *codes):
        """Supply power from a quiet transient, averaged once the bias has settled. Nothing moves
        at RF here, so the step is capped at 200 ps rather than the RF benches' 8 ps."""
        body = self.transient_at(self.parameters(*codes), self.quiet_sources(), [
            "tran 10p 40n 0 200p",
            "meas tran supply_a avg i(vsupply) from=30n to=40n",
            "let power_mw = -supply_a * {} * 1000".format(self.vdd),
            'echo "power_mw = $&power_mw"',
        ], stop="40n")
        text = self.session.run(body, name="power")
        return spice.values(text)["power_mw"]

    def noise_figure(self, centre, *codes):
        """Noise figure against the 100 ohm source at one frequency, an estimate from .noise."""
        body = self.body(self.ac_sources(), [
            *self.code_alters(*codes),
            f"noise v(outp,outn) vemf lin 1 {centre} {centre}",
            "setplot noise1",
            "let density = inoise_spectrum",
            'echo "input_noise = $&density"',
        ])
        text = self.session.run(body, name="noise")
        density = spice.values(text)["input_noise"]
        return measure.noise_figure(density, SOURCE_OHMS, self.temp)


def print_figures(figures):
    """name = value lines; a figure that could not be measured is named in a note instead."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            print(f"note: {name} could not be measured")
        else:
            print(f"{name} = {value:.6g}")
