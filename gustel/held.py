"""Held trim: trim once at 1.20 V and 27 C, then judge the held codes at a corner's own supply and
temperature. The trim point keeps the corner's process and passives, so its header is the
corner's with only the temperature and supply lines replaced."""

import re
from dataclasses import dataclass

from . import spice
from .measure import MeasurementError
from .netlist import NetlistError, joined_lines, number, parse_mos
from .trim import QC_CODES

TRIM_VDD = 1.20
TRIM_TEMP = 27.0
TOP_QC = max(QC_CODES)

TEMPERATURE_LINE = re.compile(r"^[ \t]*\.temp[ \t]+(\S+)[ \t]*$", re.I | re.M)
SUPPLY_LINE = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$", re.I | re.M)
# any other line that could set the temperature or the supply behind the two we replace
OTHER_SETTING = re.compile(r"^[ \t]*\.(options?|param)\b.*\b(temp|tnom|vdd)\b[ \t]*=", re.I | re.M)


def _single(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise spice.SimulationError(f"header: {len(found)} {what} lines where exactly one was expected")
    return found[0]


def header_point(text):
    """Supply and temperature that a header sets, each from exactly one line."""
    supply = _single(SUPPLY_LINE, text, ".param vdd")
    temperature = _single(TEMPERATURE_LINE, text, ".temp")
    others = [line for line in text.splitlines() if OTHER_SETTING.match(line) and not SUPPLY_LINE.match(line)]
    if others:
        raise spice.SimulationError(f"header: the supply or temperature is also set by {others[0].strip()!r}")
    try:
        return float(supply), float(temperature)
    except ValueError as error:
        raise spice.SimulationError(f"header: unreadable supply or temperature: {error}") from error


def trim_header(text, vdd=TRIM_VDD, temp=TRIM_TEMP):
    """The corner's header with its temperature and supply lines set to the trim point."""
    header_point(text)
    text = TEMPERATURE_LINE.sub(f".temp {temp:g}", text)
    return SUPPLY_LINE.sub(f".param vdd={vdd:.2f}", text)


def lowest_unstable(stable_at, held, top=TOP_QC):
    """Lowest Q code whose sign test fails, or None up to top.

    stable_at(qc) is the sign test at the other codes held. Stability is taken to fall once
    along the Q codes, so the search bisects from the held code up or down.
    """
    if stable_at(held):
        if held == top or stable_at(top):
            return None
        low, high = held, top
    else:
        if held == 0 or not stable_at(0):
            return 0
        low, high = 0, held
    while high - low > 1:
        middle = (low + high) // 2
        if stable_at(middle):
            low = middle
        else:
            high = middle
    return high


def osc_margin(lowest, held, top=TOP_QC):
    """Codes from the held code up to the lowest that oscillates. When the held code oscillates
    itself, minus the codes down to the highest stable one, so the figure is never zero."""
    if lowest is None:
        return top + 1 - held
    if lowest > held:
        return lowest - held
    return lowest - 1 - held


def with_qc(codes, qc):
    return (codes[0], qc, *codes[2:])


@dataclass
class Held:
    codes: tuple
    trim_figures: dict
    figures: dict
    stable: bool
    lowest: int

    @property
    def margin(self):
        return osc_margin(self.lowest, self.codes[1])


def hold(trim_macro, held_macro):
    """Trim on trim_macro, then the figures, sign test and first oscillating Q code of the same
    codes on held_macro, with fc (and nc) held through the search."""
    _, result = trim_macro.trim()
    codes = tuple(trim_macro.codes_of(result))
    trim_figures = trim_macro.figures_at(*codes)
    trim_macro.close()

    search = held_macro.search()
    if search.points([codes])[codes] is None:
        raise MeasurementError(f"no passband at the held codes {codes}")
    stable = search.stable_at(codes)
    lowest = lowest_unstable(lambda qc: search.stable_at(with_qc(codes, qc)), codes[1])
    figures = held_macro.figures_at(*codes)
    held_macro.close()
    return Held(codes, trim_figures, figures, stable, lowest)


# the Q array whose unit tail is judged: the one-pole's, and tank 1's in the two-pole
ARRAY_INSTANCE = {"gustel": "xqarray", "gustel2": "xqarray1"}
# a unit cell's tail net that the drawing labels
UNIT_TAIL_NET = "xbit2_0_tail"
TAIL_LINE = {"gustel": "bn_t", "gustel2": "bn_t"}
BASE_ENABLE = "enbase"


def subcircuits(text):
    """{name: (ports, lines)} of a netlist's .subckt blocks, continuations folded in."""
    found, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def _tails(lines, ground, gate_net="bn_q"):
    """(drain net, parsed MOS) of each NMOS whose gate is the line and whose source and bulk are ground."""
    tails = []
    for line in lines:
        parsed = parse_mos(line)
        if parsed is None:
            continue
        _, (drain, gate, source, bulk), model, _ = parsed
        if model.lower() != "sg13_lv_nmos" or gate.lower() != gate_net or bulk.lower() != ground:
            continue
        nets = [drain.lower(), source.lower()]
        if nets.count(ground) == 1:
            tails.append((next(net for net in nets if net != ground), parsed))
    return tails


def _instance(lines, cell):
    """Name of the first instance of cell among the lines."""
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and words[-1].lower() == cell:
            return words[0].lower()
    raise NetlistError(f"no instance of {cell}")


def unit_tail(text):
    """An always-enabled unit tail of the Q array in a netlist: its drain net's path inside the
    array and its MOS parameters. Takes the drawn array's flat extraction, where a base unit's tail
    is the unit-sized tail that a base enable switch touches, or the hierarchical schematic."""
    cells = subcircuits(text)
    if "gustel_qarray" not in cells:
        raise NetlistError("the netlist holds no gustel_qarray")
    ports, lines = cells["gustel_qarray"]
    ground = ports[-1]

    if "gustel_qarray_unit" in cells:
        unit_cell = "gustel_qarray_base_unit" if "gustel_qarray_base_unit" in cells else "gustel_qarray_unit"
        unit_ports, unit_lines = cells[unit_cell]
        tails = _tails(unit_lines, unit_ports[-1], unit_ports[-3])
        if len(tails) != 1:
            raise NetlistError(f"{unit_cell} holds {len(tails)} tails, not one")
        base = _instance(lines, "gustel_qarray_base")
        unit = _instance(cells["gustel_qarray_base"][1], unit_cell)
        net, parsed = tails[0]
        return f"{base}.{unit}.{net}", parsed[3]

    tails = _tails(lines, ground)
    labelled = [parsed for net, parsed in tails if net == UNIT_TAIL_NET]
    if len(labelled) != 1:
        raise NetlistError(f"{len(labelled)} tails on the net {UNIT_TAIL_NET} in gustel_qarray, not one")
    size = number(labelled[0][3]["w"]), number(labelled[0][3]["l"])
    unit_nets = {net for net, parsed in tails if (number(parsed[3]["w"]), number(parsed[3]["l"])) == size}

    enabled = set()
    for line in lines:
        parsed = parse_mos(line)
        if parsed is not None and parsed[1][1].lower() == BASE_ENABLE:
            enabled |= unit_nets & {parsed[1][0].lower(), parsed[1][2].lower()}
    if not enabled:
        raise NetlistError(f"no unit tail of the base in gustel_qarray ({BASE_ENABLE} touches none)")
    return sorted(enabled)[0], labelled[0][3]


def tail_deck(macro, codes, top, net, parameters):
    """Operating-point body at the held codes with a replica of the unit tail. The replica's gate
    sits on bn_q and a controlled source copies the tail's drain voltage onto its drain, so it
    reports the tail's own saturation voltage without loading the array."""
    tail = f"xdut.{ARRAY_INSTANCE[top]}.{net}"
    sizes = " ".join(f"{key}={value}" for key, value in parameters.items())
    replica = [
        f"xheldtail heldtail xdut.{TAIL_LINE[top]} 0 0 sg13_lv_nmos {sizes}",
        f"eheldtail heldtail 0 {tail} 0 1",
        ".options noopiter",
    ]
    device = "@n.xheldtail.nsg13_lv_nmos"
    control = [
        "op",
        f"let tail_net = v({tail})",
        f"let tail_vds = {device}[vds]",
        f"let tail_vdss = {device}[vdss]",
        'echo "tail_net_v = $&tail_net"',
        'echo "tail_vds_v = $&tail_vds"',
        'echo "tail_vdsat_v = $&tail_vdss"',
    ]
    return macro.body([*macro.ac_sources(), *replica], control, codes)


def tail_margin(text):
    """Vds - Vdsat of the replica in mV, and its Vds and Vdsat, from the operating-point log."""
    found = spice.values(text)
    missing = [name for name in ("tail_net_v", "tail_vds_v", "tail_vdsat_v") if name not in found]
    if missing:
        raise MeasurementError(f"tail operating point lacks {', '.join(missing)}")
    vds, vdsat = found["tail_vds_v"], found["tail_vdsat_v"]
    if abs(vds - found["tail_net_v"]) > 1e-6:
        raise MeasurementError(f"replica drain {vds:.6g} V does not follow the tail net {found['tail_net_v']:.6g} V")
    if not 0 < vdsat < 1.5:
        raise MeasurementError(f"unit tail Vdsat of {vdsat:.6g} V is not a saturation voltage")
    return {"tail_margin_mv": (vds - vdsat) * 1e3, "tail_vds_mv": vds * 1e3, "tail_vdsat_mv": vdsat * 1e3}
