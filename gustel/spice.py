"""Running ngspice on Gustel decks and reading what it writes."""

import os
import re
import select
import subprocess
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gustel.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
LEAVES = ["gustel_bias", "gustel_gm", "gustel_coil", "gustel_capbank", "gustel_qarray", "gustel_buffer"]
# the leaf cells under each macro top
TOPS = {"gustel": LEAVES, "gustel2": [*LEAVES, "gustel_coil2", "gustel_neut"]}
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

_FATAL = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|unable to find definition|unknown model type|could not find a valid modelname|no such command"
    r"|too (few|many) parameters for subcircuit|unable to open input file",
    re.I | re.M,
)


_PROMPT = re.compile(r"^ngspice \d+ -> ")


class SimulationError(RuntimeError):
    pass


# corners a bench defines while it runs, such as the drift points
_defined = {}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


def _corners(path):
    try:
        return tomllib.loads(path.read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"cannot read the corners of {path}: {error}") from error


def check_corner(corner):
    """Raise unless the settings are a usable corner; returns them."""
    try:
        name = corner["name"]
        if corner["process"] not in PROCESSES:
            raise SimulationError(f"corner {name!r}: unknown process {corner['process']!r}")
        float(corner["vdd"])
        float(corner["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"corner {corner!r} lacks name, process, vdd or temp: {error}") from error
    for key in ("res", "cap", "hbt"):
        if corner.get(key, "typ") not in PASSIVES:
            raise SimulationError(f"corner {name!r}: unknown {key} corner {corner[key]!r}")
    return corner


def define_corner(corner):
    """Make a corner known by name for this process run. The lock's names cannot be taken."""
    check_corner(corner)
    name = corner["name"]
    if any(known["name"] == name for known in _corners(LIMITS)):
        raise SimulationError(f"corner {name!r} is already a locked corner")
    if name in _defined and _defined[name] != corner:
        raise SimulationError(f"corner {name!r} is already defined with other settings")
    _defined[name] = dict(corner)
    return name


def corner_settings(name):
    """The corner of that name: the locked limits file first, then benches/crossings.toml."""
    locked = [corner for corner in _corners(LIMITS) if corner.get("name") == name]
    crossing = []
    if CROSSINGS.exists():
        crossing = [corner for corner in _corners(CROSSINGS) if corner.get("name") == name]
    if locked and crossing:
        raise SimulationError(f"corner {name!r} is both a locked corner and a crossing")
    if locked or crossing:
        return check_corner((locked or crossing)[0])
    if name in _defined:
        return _defined[name]
    raise SimulationError(f"no corner named {name!r} in {LIMITS.name} or {CROSSINGS.name}")


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or "typical"


def header_text(name):
    """Models, temperature and supply of a corner, for runs outside signoff."""
    return corner_header(corner_settings(name))


def corner_header(corner):
    name = corner["name"]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ")
    return "\n".join([
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])


def supply(name=None):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(corner_settings(name or corner_name())["vdd"])


def temperature(name=None):
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    return float(corner_settings(name or corner_name())["temp"])


def init_lines():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def environment(folder):
    """Signoff's start-up file where it set one, else our own with the kit's OSDI models."""
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        # Runs of one folder may start side by side, so the file is replaced whole, never
        # rewritten in place where another ngspice could read it half written.
        init = Path(folder) / ".spiceinit"
        text = init_lines()
        if not init.exists() or init.read_text() != text:
            partial = init.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
            partial.write_text(text)
            os.replace(partial, init)
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def leaf_netlist(leaf):
    """A leaf's netlist outside signoff: its schematic, or for the Q array the netlist that
    GUSTEL_QARRAY names (the Makefile gives the reduced extraction, build/pex/gustel_qarray.spice)."""
    if leaf == "gustel_qarray" and os.environ.get("GUSTEL_QARRAY"):
        path = Path(os.environ["GUSTEL_QARRAY"])
        path = path if path.is_absolute() else ROOT / path
        if not path.exists():
            raise SimulationError(f"GUSTEL_QARRAY names {path}, which does not exist (make pex writes it)")
        return path
    return ROOT / "circuits" / f"{leaf}.spice"


class Session:
    """One run folder. Under signoff it takes the header and cells that signoff wrote."""

    def __init__(self, folder=None, corner=None, top="gustel", header=None):
        if top not in TOPS:
            raise SimulationError(f"no macro top named {top!r}")
        self.top = top
        # ngspice runs inside the folder, so a relative folder would break the header's include
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run").resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner or corner_name()
        if header is not None:
            self.header = Path(header).resolve()
            if not self.header.exists():
                raise SimulationError(f"no header file {self.header}")
        elif os.environ.get("SIGNOFF_HEADER") and corner is None:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
        else:
            self.header = self.folder / "header.spice"
            self.header.write_text(header_text(self.corner))
        if os.environ.get("SIGNOFF_NETLIST"):
            self.cells = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.cells = self.folder / "cells.spice"
            self.cells.write_text("".join(leaf_netlist(leaf).read_text() for leaf in TOPS[top]))
        self.count = 0

    def environment(self):
        return environment(self.folder)

    def deck(self, body, title="gustel run"):
        """The full deck text: header, leaf cells, macro top, then the body."""
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.cells}",
            f".include {ROOT / 'circuits' / (self.top + '.spice')}",
            body,
            ".end",
            "",
        ])

    def run(self, body, name="run", title="gustel run", timeout=3600):
        """Run a deck body; raise on any simulator error. Returns the log text."""
        self.count += 1
        return run_deck(self.deck(body, title), self.folder, name, self.environment(), timeout)

    def start(self, body, name="pipe", title="gustel run"):
        """A persistent ngspice holding this deck, for many small analyses in one process."""
        self.count += 1
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.deck(body, title))
        pipe = Pipe(self.folder, self.environment(), name)
        pipe.command([f"source {deck.name}"])
        return pipe


def run_deck(text, folder, name="run", env=None, timeout=3600):
    """Run a whole deck in folder with ngspice; raise on any simulator error. Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    if env is None:
        env = dict(os.environ)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck}") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.splitlines() if _FATAL.search(line)]
    if done.returncode != 0 or found:
        detail = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail}")
    return text


class Pipe:
    """ngspice in pipe mode. Each command batch ends with an echoed marker, and the output up to
    it is checked for simulator errors and appended to the log."""

    def __init__(self, folder, env, name="pipe", timeout=900):
        self.folder = Path(folder)
        self.timeout = timeout
        self.log = self.folder / f"{name}.log"
        self.log.write_text("")
        self.count = 0
        self.pending = b""
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=env, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(["set noaskquit"])

    def command(self, lines, timeout=None):
        """Run control lines; raise on any simulator error. Returns their output."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice in {self.folder} has exited ({self.process.returncode})")
        self.count += 1
        marker = f"gustel-batch-{self.count}-done"
        text = "\n".join([*lines, f"echo {marker}", ""])
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError(f"ngspice in {self.folder} closed its input") from error
        output = self._read_until(marker, timeout or self.timeout)
        with self.log.open("a") as log:
            log.write(output)
        found = [line.strip() for line in output.splitlines() if _FATAL.search(line)]
        if found:
            self.close()
            raise SimulationError(f"ngspice failed in {self.log}: {'; '.join(found[:3])}")
        return output

    def _read_until(self, marker, timeout):
        stream = self.process.stdout.fileno()
        lines = []
        deadline = time.monotonic() + timeout
        while True:
            *complete, self.pending = self.pending.split(b"\n")
            for index, raw in enumerate(complete):
                line = raw.decode(errors="replace")
                # after an error ngspice stops echoing commands, so the output follows the prompt
                if _PROMPT.sub("", line.strip()) == marker:
                    rest = complete[index + 1:]
                    self.pending = b"\n".join([*rest, self.pending]) if rest else self.pending
                    return "\n".join(lines) + "\n"
                lines.append(line)
            if time.monotonic() > deadline:
                self.close()
                raise SimulationError(f"ngspice ran past {timeout} s in {self.folder}")
            ready, _, _ = select.select([stream], [], [], 1.0)
            if ready:
                chunk = os.read(stream, 65536)
                if not chunk:
                    with self.log.open("a") as log:
                        log.write("\n".join(lines) + self.pending.decode(errors="replace"))
                    self.close()
                    raise SimulationError(f"ngspice in {self.folder} ended before {marker}")
                self.pending += chunk

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"empty output {path}")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"garbled output {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"garbled output {path}")
    return {name: data[:, index] for index, name in enumerate(names)}


def values(text):
    """name = number lines of a log, the last of each name."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return found


# Transient settings of every RF transient bench. Gear at 10 ps damps the tank by about
# 40 uS, so we integrate trapezoidally with the step capped at 8 ps; tests/test_rlc.py holds an
# ideal Q = 40 resonator to these settings.
TRANSIENT_OPTIONS = ".options method=trap reltol=1e-4 vntol=1n abstol=1e-15 chgtol=1e-18"
MAX_STEP = 8e-12
