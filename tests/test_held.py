from dataclasses import replace

import pytest

from gustel import held
from gustel.measure import MeasurementError
from gustel.netlist import NetlistError
from gustel.spice import SimulationError
from gustel.trim import Point, Trim, TrimError
from gustel.trim2 import Trim2

from test_trim import synthetic
from test_trim2 import synthetic as synthetic2

HEADER = """* slow_cold
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.option seed=1
.temp -20
.param vdd=1.08
"""


# lowest oscillating code and the margin

def counted(threshold, calls):
    def stable_at(qc):
        calls.append(qc)
        return qc < threshold
    return stable_at


@pytest.mark.parametrize("held_qc, threshold, margin", [
    (20, 25, 5), (20, 21, 1), (20, 20, -1), (20, 17, -4), (0, 0, -1), (5, 0, -6), (63, 63, -1), (62, 63, 1)])
def test_margin_counts_from_the_held_code(held_qc, threshold, margin):
    calls = []
    lowest = held.lowest_unstable(counted(threshold, calls), held_qc)
    assert lowest == threshold
    assert held.osc_margin(lowest, held_qc) == margin
    # bisection, not a scan
    assert len(calls) <= 8


def test_margin_is_negative_when_the_held_code_oscillates():
    lowest = held.lowest_unstable(counted(12, []), 19)
    assert held.osc_margin(lowest, 19) == -8


@pytest.mark.parametrize("held_qc", [0, 19, 63])
def test_margin_without_an_oscillating_code_is_64_minus_qc(held_qc):
    lowest = held.lowest_unstable(counted(99, []), held_qc)
    assert lowest is None
    assert held.osc_margin(lowest, held_qc) == 64 - held_qc


# header of the trim point

def test_trim_header_replaces_only_temperature_and_supply():
    text = held.trim_header(HEADER)
    assert held.header_point(text) == (1.20, 27.0)
    assert held.header_point(HEADER) == (1.08, -20.0)
    changed = [(old, new) for old, new in zip(HEADER.splitlines(), text.splitlines()) if old != new]
    assert changed == [(".temp -20", ".temp 27"), (".param vdd=1.08", ".param vdd=1.20")]


@pytest.mark.parametrize("broken", [
    HEADER.replace(".temp -20\n", ""),
    HEADER.replace(".param vdd=1.08\n", ""),
    HEADER + ".temp 85\n",
    HEADER + ".param vdd=1.32\n",
    HEADER.replace(".param vdd=1.08", ".param vdd=1.08 vddio=3.3"),
    HEADER + ".options temp=85\n",
    HEADER.replace(".temp -20", ".temp cold"),
    "",
])
def test_trim_header_fails_unless_each_line_is_found_once(broken):
    with pytest.raises(SimulationError):
        held.trim_header(broken)


# trim and evaluation with fake macros

class FakeMacro:
    def __init__(self, model, two_pole=False):
        self.model = model
        self.two_pole = two_pole
        self.seen = []
        self.trims = 0
        self.closed = False

    def evaluate(self, codes):
        self.seen.extend(codes)
        return {key: self.model(*key) for key in codes}

    def search(self):
        return Trim2(self.evaluate) if self.two_pole else Trim(self.evaluate)

    def trim(self):
        self.trims += 1
        search = self.search()
        return search, search.run()

    def codes_of(self, result):
        return (result.fc, result.qc, result.nc) if self.two_pole else (result.fc, result.qc)

    def figures_at(self, *codes):
        point = self.model(*codes)
        return {"centre": point.centre * 1e6, "bandwidth": point.bandwidth * 1e6, "codes": codes}

    def close(self):
        self.closed = True


def test_codes_do_not_move_between_trim_and_evaluation():
    trim_macro = FakeMacro(synthetic)
    # cold: the whole response moves 30 MHz down and oscillates from qc 18
    corner = FakeMacro(lambda fc, qc: replace(synthetic(fc, qc, unstable_from=18), centre=synthetic(fc, qc).centre - 30))
    result = held.hold(trim_macro, corner)

    assert result.codes == (15, 20)
    assert corner.trims == 0
    assert {fc for fc, _ in corner.seen} == {15}
    assert result.figures["codes"] == (15, 20)
    assert result.figures["centre"] == pytest.approx((2441.0 - 30) * 1e6)
    assert result.trim_figures["centre"] == pytest.approx(2441.0e6)
    assert not result.stable
    assert result.lowest == 18
    assert result.margin == -3
    assert trim_macro.closed and corner.closed


def test_two_pole_holds_frequency_and_neutralizer_codes():
    trim_macro = FakeMacro(synthetic2, two_pole=True)
    corner = FakeMacro(lambda fc, qc, nc: synthetic2(fc, qc, nc, unstable_from=33), two_pole=True)
    result = held.hold(trim_macro, corner)

    assert result.codes == (14, 30, 3)
    assert corner.trims == 0
    assert {(fc, nc) for fc, _, nc in corner.seen} == {(14, 3)}
    assert result.stable
    assert result.margin == 3


def test_no_passband_at_the_held_codes_fails():
    corner = FakeMacro(lambda fc, qc: None if (fc, qc) == (15, 20) else synthetic(fc, qc))
    with pytest.raises(MeasurementError):
        held.hold(FakeMacro(synthetic), corner)


# the unit tail in the netlist the bench simulates

FLAT = """* extracted
.subckt gustel_qarray lp ln qc5 qc4 qc3 qc2 qc1 qc0 bn_q pd vdd vss
X31 vss bn_q xbit2_0_tail vss sg13_lv_nmos l=5e-07 pre_layout=0 w={w} ad=3.5e-12 as=3.5e-12 pd=2.1e-05 ps=2.1e-05
X34 net_b bn_q vss vss sg13_lv_nmos l=5e-07 pre_layout=0 w={w}
+ ad=3.5e-12 as=3.5e-12 pd=2.1e-05 ps=2.1e-05
X35 net_a bn_q vss vss sg13_lv_nmos l=5e-07 pre_layout=0 w={base_w} ad=3.5e-12 as=3.5e-12 pd=2.1e-05 ps=2.1e-05
X45 vss bn_q xbit0_tailn vss sg13_lv_nmos l=5e-07 pre_layout=0 w=2.35e-06
X49 xbit2_0_mid en2 xbit2_0_tail vss sg13_lv_nmos l=1.3e-07 pre_layout=0 w=3e-06 m=2
X53 net_mid enbase net_b vss sg13_lv_nmos l=1.3e-07 pre_layout=0 w=3e-06 m=2
X54 net_mid2 enbase net_a vss sg13_lv_nmos l=1.3e-07 pre_layout=0 w=3e-06 m=2
X55 net_c enbase xbit0_tailn vss sg13_lv_nmos l=1.3e-07 pre_layout=0 w=3e-06 m=2
Cw1 bn_q xbit2_0_tail 2e-16
.ends
"""


def test_unit_tail_in_the_extracted_array():
    net, parameters = held.unit_tail(FLAT.format(w="1.04e-05", base_w="1.04e-05"))
    assert net == "net_a"
    assert parameters["w"] == "1.04e-05" and parameters["l"] == "5e-07" and parameters["pre_layout"] == "0"


def test_unit_tail_follows_a_resized_tail():
    # the width comes from the labelled tail, so only the base tail of the same size qualifies
    net, parameters = held.unit_tail(FLAT.format(w="1.4e-05", base_w="1.04e-05"))
    assert net == "net_b"
    assert parameters["w"] == "1.4e-05"


def test_unit_tail_needs_the_labelled_tail():
    with pytest.raises(NetlistError):
        held.unit_tail(FLAT.format(w="1e-05", base_w="1e-05").replace("xbit2_0_tail", "net_z"))


def test_unit_tail_needs_an_enabled_base_tail():
    text = FLAT.format(w="1.4e-05", base_w="1.04e-05").replace("X53 net_mid enbase", "X53 net_mid en5")
    with pytest.raises(NetlistError):
        held.unit_tail(text)


def test_unit_tail_needs_the_array():
    with pytest.raises(NetlistError):
        held.unit_tail(FLAT.replace("gustel_qarray ", "gustel_other "))


def test_unit_tail_in_the_schematic():
    text = """.subckt gustel_qarray_unit lp ln en bn_q vdd vss
xpairp lp ln cs vss sg13_lv_nmos w=2.3u l=0.13u
xtail tail bn_q vss vss sg13_lv_nmos w=12u l=0.5u ad=3p as=3p pd=20u ps=20u
.ends
.subckt gustel_qarray_base lp ln en bn_q vdd vss
xunit0 lp ln en bn_q vdd vss gustel_qarray_unit
.ends
.subckt gustel_qarray lp ln qc5 qc4 qc3 qc2 qc1 qc0 bn_q pd vdd vss
xbase lp ln enbase bn_q vdd vss gustel_qarray_base
.ends
"""
    net, parameters = held.unit_tail(text)
    assert net == "xbase.xunit0.tail"
    assert parameters["w"] == "12u"


# tail margin from the operating point's log

def test_tail_margin_in_millivolts():
    log = "tail_net_v = 0.42\ntail_vds_v = 0.42\ntail_vdsat_v = 0.19\n"
    found = held.tail_margin(log)
    assert found["tail_margin_mv"] == pytest.approx(230.0)
    assert found["tail_vds_mv"] == pytest.approx(420.0)
    assert found["tail_vdsat_mv"] == pytest.approx(190.0)


def test_tail_margin_is_negative_out_of_saturation():
    log = "tail_net_v = 0.12\ntail_vds_v = 0.12\ntail_vdsat_v = 0.19\n"
    assert held.tail_margin(log)["tail_margin_mv"] == pytest.approx(-70.0)


@pytest.mark.parametrize("log", [
    "tail_net_v = 0.42\ntail_vds_v = 0.42\n",
    "tail_net_v = 0.42\ntail_vds_v = 0.40\ntail_vdsat_v = 0.19\n",
    "tail_net_v = 0.42\ntail_vds_v = 0.42\ntail_vdsat_v = 0\n",
    "tail_net_v = 0.42\ntail_vds_v = 0.42\ntail_vdsat_v = garbled\n",
    "",
])
def test_tail_margin_fails_on_a_missing_or_garbled_log(log):
    with pytest.raises(MeasurementError):
        held.tail_margin(log)


def test_one_pole_sign_test_needs_a_passband():
    with pytest.raises(TrimError):
        Trim(lambda pairs: {pair: None for pair in pairs}).stable_at((3, 4))
    assert Trim(lambda pairs: {pair: Point(*pair, 2440.0, 60.0, True) for pair in pairs}).stable_at((3, 4))
    assert not Trim(lambda pairs: {pair: Point(*pair, 2440.0, 60.0, False) for pair in pairs}).stable_at((3, 4))
