"""The extracted-netlist reduction: dummies dropped, fingers merged, everything else kept."""

import pytest

from gustel import netlist

HEAD = ".subckt cell a b c vss\n"
TAIL = "Cw0 a b 2.5e-16\n.ends cell\n"


def mos_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def params(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_shorted_dummy_is_dropped_and_live_device_kept():
    text = HEAD + ("X0 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.5n ps=5m w=1u l=0.13u\n"
                   "X1 a b vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u\n") + TAIL
    reduced, dropped, merged = netlist.reduce(text)
    assert (dropped, merged) == (1, 0)
    lines = mos_lines(reduced)
    assert len(lines) == 1 and lines[0].split()[:5] == ["X1", "a", "b", "vss", "vss"]
    assert "Cw0 a b 2.5e-16" in reduced and ".ends cell" in reduced


def test_fingers_in_both_orientations_merge_and_keep_each_nets_area():
    # finger 1 has its drain on a, finger 2 is drawn mirrored with its drain on c
    text = HEAD + ("X0 a b c vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=1u l=0.13u\n"
                   "X1 c b a vss sg13_lv_nmos ad=0.5p pd=5u as=0.7p ps=7u w=1u l=0.13u\n") + TAIL
    reduced, dropped, merged = netlist.reduce(text)
    assert (dropped, merged) == (0, 1)
    (line,) = mos_lines(reduced)
    words = line.split()
    found = params(line)
    assert float(found["m"]) == 2
    drain, source = words[1], words[3]
    area = {drain: 2 * float(found["ad"]), source: 2 * float(found["as"])}
    # net a: 0.1p from finger 1 and 0.7p from finger 2; net c: 0.3p and 0.5p
    assert area["a"] == pytest.approx(0.8e-12)
    assert area["c"] == pytest.approx(0.8e-12)
    perimeter = {drain: 2 * float(found["pd"]), source: 2 * float(found["ps"])}
    assert perimeter["a"] == pytest.approx(8e-6)
    assert perimeter["c"] == pytest.approx(8e-6)


def test_unequal_devices_stay_apart():
    text = HEAD + ("X0 a b c vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u\n"
                   "X1 a b c vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u\n"
                   "X2 a c b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u\n"
                   "X3 a b c vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u\n") + TAIL
    reduced, dropped, merged = netlist.reduce(text)
    assert (dropped, merged) == (0, 0)
    assert len(mos_lines(reduced)) == 4


def test_multiplier_on_input_counts():
    text = HEAD + ("X0 a b c vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u m=3\n"
                   "X1 a b c vss sg13_lv_nmos ad=0.5p pd=1u as=0.1p ps=1u w=1u l=0.13u\n") + TAIL
    reduced, _, merged = netlist.reduce(text)
    (line,) = mos_lines(reduced)
    found = params(line)
    assert merged == 1 and float(found["m"]) == 4
    assert 4 * float(found["ad"]) == pytest.approx(0.8e-12)


def test_resistors_and_continuations_are_kept():
    text = HEAD + ("X5 a b vss rppd l=2u w=0.5u b=0\n"
                   "X6 a b c vss sg13_lv_nmos ad=0.1p pd=1u\n+ as=0.1p ps=1u w=1u l=0.13u\n"
                   "Rfloat0 c 0 1e15\n") + TAIL
    reduced, dropped, merged = netlist.reduce(text)
    assert (dropped, merged) == (0, 0)
    assert "X5 a b vss rppd l=2u w=0.5u b=0" in reduced
    assert "Rfloat0 c 0 1e15" in reduced
    (line,) = [line for line in mos_lines(reduced) if "sg13_lv_nmos" in line]
    assert float(params(line)["w"]) == pytest.approx(1e-6)


@pytest.mark.parametrize("line", [
    "X0 a b c vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u l=0.13u",
    "X0 a b c vss sg13_lv_nmos ad=0.1q pd=1u as=0.1p ps=1u w=1u l=0.13u",
    "X0 a b c sg13_lv_nmos w=1u l=0.13u",
    "X0 a b c vss sg13_lv_nmos w= l=0.13u",
])
def test_garbled_device_lines_fail(line):
    with pytest.raises(netlist.NetlistError):
        netlist.reduce(HEAD + line + "\n" + TAIL)


def test_missing_input_fails(tmp_path):
    assert netlist.main(["netlist", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert netlist.main(["netlist", str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_numbers_with_suffixes():
    assert netlist.number("5.4m") == pytest.approx(5.4e-3)
    assert netlist.number("0.2185p") == pytest.approx(0.2185e-12)
    assert netlist.number("2meg") == pytest.approx(2e6)
    assert netlist.number("1e-15") == pytest.approx(1e-15)
