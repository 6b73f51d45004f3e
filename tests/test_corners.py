import importlib.util
from pathlib import Path

import pytest

from gustel import spice
from gustel.spice import SimulationError

LOCK = """
kind = "models"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""

CROSSING = """
[[corner]]
name = "slow_cold_bcs"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
"""

GOOD = {"name": "odd_one", "process": "sf", "vdd": 1.25, "temp": 40}

MALFORMED = {
    "process": {**GOOD, "process": "tx"},
    "no vdd": {key: value for key, value in GOOD.items() if key != "vdd"},
    "no temp": {key: value for key, value in GOOD.items() if key != "temp"},
    "text vdd": {**GOOD, "vdd": "high"},
    "passive": {**GOOD, "res": "xcs"},
}


def toml(corner):
    lines = ["[[corner]]"]
    for key, value in corner.items():
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def files(tmp_path, monkeypatch):
    """A lock and a crossings file of our own, and no corners defined yet."""
    lock = tmp_path / "gustel.limits.toml"
    crossings = tmp_path / "crossings.toml"
    lock.write_text(LOCK)
    crossings.write_text(CROSSING)
    monkeypatch.setattr(spice, "LIMITS", lock)
    monkeypatch.setattr(spice, "CROSSINGS", crossings)
    monkeypatch.setattr(spice, "_defined", {})
    return lock, crossings


def crossings_bench():
    spec = importlib.util.spec_from_file_location("crossings_bench", spice.ROOT / "benches" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# lookup order

def test_locked_name_resolves_to_lock(files):
    corner = spice.corner_settings("slow_cold")
    assert (corner["process"], corner["vdd"], corner["temp"], corner["res"]) == ("ss", 1.08, -20, "wcs")
    header = spice.header_text("slow_cold")
    assert "mos_ss" in header and "res_wcs" in header and "cap_wcs" in header
    assert ".temp -20" in header and ".param vdd=1.08" in header


def test_crossing_name_resolves_to_crossing(files):
    corner = spice.corner_settings("slow_cold_bcs")
    assert (corner["process"], corner["vdd"], corner["temp"], corner["res"]) == ("ss", 1.08, -20, "bcs")
    header = spice.header_text("slow_cold_bcs")
    assert "mos_ss" in header and "res_bcs" in header and "cap_bcs" in header


def test_defined_name_resolves(files):
    assert spice.define_corner(GOOD) == "odd_one"
    assert spice.corner_settings("odd_one") == GOOD
    assert ".temp 40" in spice.header_text("odd_one") and "mos_sf" in spice.header_text("odd_one")


def test_unknown_name_fails(files):
    with pytest.raises(SimulationError):
        spice.corner_settings("nowhere")


def test_unknown_name_fails_without_crossings(files):
    files[1].unlink()
    with pytest.raises(SimulationError):
        spice.corner_settings("slow_cold_bcs")
    assert spice.corner_settings("typical")["process"] == "tt"


# names taken by the lock

def test_crossing_reusing_locked_name_fails_in_lookup(files):
    files[1].write_text(CROSSING.replace("slow_cold_bcs", "slow_cold"))
    with pytest.raises(SimulationError):
        spice.corner_settings("slow_cold")


def test_crossing_reusing_locked_name_fails_in_bench(files):
    files[1].write_text(CROSSING + CROSSING.replace("slow_cold_bcs", "slow_cold"))
    with pytest.raises(SystemExit, match="slow_cold"):
        crossings_bench().crossing_corners()


def test_crossing_names_of_bench(files):
    assert crossings_bench().crossing_corners() == ["slow_cold_bcs"]


def test_defined_corner_cannot_take_locked_name(files):
    with pytest.raises(SimulationError):
        spice.define_corner({**GOOD, "name": "slow_cold"})
    assert spice.corner_settings("slow_cold")["res"] == "wcs"


def test_defined_corner_cannot_change(files):
    spice.define_corner(GOOD)
    with pytest.raises(SimulationError):
        spice.define_corner({**GOOD, "vdd": 1.30})
    assert spice.corner_settings("odd_one")["vdd"] == 1.25


# malformed corners

@pytest.mark.parametrize("fault", MALFORMED)
def test_malformed_crossing_fails(files, fault):
    files[1].write_text(CROSSING + toml(MALFORMED[fault]))
    with pytest.raises(SimulationError):
        spice.corner_settings("odd_one")


@pytest.mark.parametrize("fault", MALFORMED)
def test_malformed_defined_corner_fails(files, fault):
    with pytest.raises(SimulationError):
        spice.define_corner(MALFORMED[fault])
    with pytest.raises(SimulationError):
        spice.corner_settings("odd_one")


@pytest.mark.parametrize("fault", ["process", "no vdd"])
def test_malformed_locked_corner_fails(files, fault):
    files[0].write_text(LOCK + toml(MALFORMED[fault]))
    with pytest.raises(SimulationError):
        spice.corner_settings("odd_one")


@pytest.mark.parametrize("text", ["[[corner]\nname = 1\n", "kind = \"models\"\n"])
def test_garbled_corner_files_fail(files, text):
    files[1].write_text(text)
    with pytest.raises(SimulationError):
        spice.corner_settings("slow_cold_bcs")
    files[0].write_text(text)
    with pytest.raises(SimulationError):
        spice.corner_settings("typical")


def test_missing_lock_fails(files):
    files[0].unlink()
    with pytest.raises(SimulationError):
        spice.corner_settings("typical")


# run folders

def test_session_takes_relative_signoff_dir(files, tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "GUSTEL_QARRAY"):
        monkeypatch.delenv(key, raising=False)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    session = spice.Session(corner="typical")
    assert session.folder == (tmp_path / "run").resolve()
    includes = [line.split(None, 1)[1] for line in session.deck("").splitlines() if line.startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).exists() for path in includes)


# the Q array's netlist outside signoff

def test_qarray_netlist_is_the_schematic_unless_named(monkeypatch):
    monkeypatch.delenv("GUSTEL_QARRAY", raising=False)
    assert spice.leaf_netlist("gustel_qarray") == spice.ROOT / "circuits" / "gustel_qarray.spice"


def test_qarray_netlist_named_by_environment(tmp_path, monkeypatch):
    extracted = tmp_path / "qarray.spice"
    extracted.write_text(".subckt gustel_qarray lp ln\n.ends gustel_qarray\n")
    monkeypatch.setenv("GUSTEL_QARRAY", str(extracted))
    assert spice.leaf_netlist("gustel_qarray") == extracted
    # the other leaves keep their schematics
    assert spice.leaf_netlist("gustel_gm") == spice.ROOT / "circuits" / "gustel_gm.spice"
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    session = spice.Session(folder=tmp_path / "run", corner="typical")
    assert ".subckt gustel_qarray lp ln" in session.cells.read_text()


def test_missing_qarray_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GUSTEL_QARRAY", str(tmp_path / "none.spice"))
    with pytest.raises(spice.SimulationError):
        spice.leaf_netlist("gustel_qarray")
