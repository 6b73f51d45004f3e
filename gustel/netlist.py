"""Reduce Magic's extracted Q array to the devices that carry current, for the macro benches.

Magic writes every finger as its own transistor and every dummy as a transistor whose four
terminals sit on one net. The macro benches simulate the array at every step of a 200 ns
transient, so the reduction
- drops a MOS whose drain, gate, source and bulk are one net: it carries no current, and its
  junction and overlap capacitances all sit between that net and itself;
- merges MOS that share model, w, l, gate, bulk and the drain/source pair (in either order) into
  one instance with m equal to their count and the mean of their junction areas and perimeters,
  so the total junction area on each net is unchanged. The kit scales the threshold and mobility
  mismatch by 1/sqrt(m*w*l), so the merged instance draws those of its fingers taken together.
  Its width and length draws are absolute and are taken once for all the fingers, which gives a
  merged group a little more width and length spread than separate fingers would have.
Every capacitor, resistor and other line is kept as Magic wrote it.

    python3 -m gustel.netlist build/extracted/gustel_qarray.spice build/pex/gustel_qarray.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def joined_lines(text):
    """Lines with SPICE '+' continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) of a kit MOS line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if not nodes or not MOS.match(nodes[-1]):
        return None
    if len(nodes) != 5:
        raise NetlistError(f"a MOS line without four terminals: {line!r}")
    found = {}
    for word in params:
        key, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"an empty parameter in: {line!r}")
        found[key.lower()] = value
    for key in ("w", "l"):
        if key not in found:
            raise NetlistError(f"a MOS line without {key}: {line!r}")
    return words[0], nodes[:4], nodes[4], found


def reduce(text):
    """The reduced netlist text and a note of what was dropped and merged."""
    out, groups, order = [], {}, []
    dropped = merged = 0
    for line in joined_lines(text):
        parsed = parse_mos(line)
        if parsed is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parsed
        if drain == gate == source == bulk:
            dropped += 1
            continue
        mult = number(params.get("m", "1"))
        area = {key: number(params.get(key, "0")) for key in JUNCTION}
        if source < drain:
            drain, source = source, drain
            area = {"ad": area["as"], "as": area["ad"], "pd": area["ps"], "ps": area["pd"]}
        rest = tuple(sorted((key, number(value)) for key, value in params.items()
                            if key not in JUNCTION and key != "m"))
        key = (model, drain, gate, source, bulk, rest)
        if key not in groups:
            groups[key] = {"name": name, "m": 0.0, **{k: 0.0 for k in JUNCTION}}
            order.append(key)
            out.append(key)
        else:
            merged += 1
        group = groups[key]
        group["m"] += mult
        for k in JUNCTION:
            group[k] += area[k] * mult

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        model, drain, gate, source, bulk, rest = item
        group = groups[item]
        mult = group["m"]
        words = [group["name"], drain, gate, source, bulk, model]
        words += [f"{key}={value:.6g}" for key, value in rest]
        words += [f"{k}={group[k] / mult:.6g}" for k in JUNCTION]
        if mult != 1:
            words.append(f"m={mult:g}")
        lines.append(" ".join(words))
    note = (f"* reduced by gustel/netlist.py: {dropped} MOS with all four terminals on one net dropped, "
            f"{merged} parallel MOS merged into the m of {len(order)} instances")
    return "\n".join([note, *lines]) + "\n", dropped, merged


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m gustel.netlist IN OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, dropped, merged = reduce(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"gustel.netlist: {error}", file=sys.stderr)
        return 1
    if ".subckt" not in text.lower():
        print(f"gustel.netlist: {source} holds no subcircuit", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}: {dropped} shorted MOS dropped, {merged} parallel MOS merged")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
