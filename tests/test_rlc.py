"""An ideal Q = 40 resonator at 2.44 GHz under the transient benches' settings."""

import math

import numpy as np
import pytest

from gustel import measure, spice

INDUCTANCE = 3.0e-9
CAPACITANCE = 1.42e-12
CENTRE = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
QUALITY = 40
RESISTANCE = QUALITY * math.sqrt(INDUCTANCE / CAPACITANCE)
DRIVE = 10e-6


def deck(body, analysis):
    return f"""* ideal resonator
{body}
r1 a b {RESISTANCE}
l1 a b {INDUCTANCE}
c1 a b {CAPACITANCE}
rground b 0 1
{spice.TRANSIENT_OPTIONS}
.control
set wr_vecnames
set wr_singlescale
{analysis}
.endc
.end
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rlc")
    ac = deck(f"i1 b a dc 0 ac {DRIVE}",
              "ac lin 901 2.0G 2.9G\nlet z = v(a,b)\nwrdata ac.txt mag(z) real(z)")
    spice.run_deck(ac, folder, "ac")
    # a tone for 120 ns (23 time constants), then nothing
    tone = deck(f"b1 b a i = time < 120n ? {DRIVE} * sin({2 * math.pi * CENTRE} * time) : 0",
                f"tran 1p 200n 0 {spice.MAX_STEP}\nwrdata tran.txt v(a,b)")
    spice.run_deck(tone, folder, "tran")
    return spice.read_table(folder / "ac.txt"), spice.read_table(folder / "tran.txt")


def test_ac_of_ideal_resonator(runs):
    ac, _ = runs
    centre, bandwidth, peak = measure.passband(ac["frequency"], ac["mag(z)"])
    assert centre == pytest.approx(CENTRE, abs=1e6)
    assert bandwidth == pytest.approx(CENTRE / QUALITY, rel=0.01)
    assert 10 ** (peak / 20) == pytest.approx(DRIVE * RESISTANCE, rel=0.01)


def test_transient_amplitude_matches_ac(runs):
    ac, tran = runs
    times, amplitude = measure.envelope(tran["time"], tran["v(a,b)"], CENTRE)
    settled = measure.value_at(times, amplitude, 115e-9)
    expected = measure.gain_at(ac["frequency"], ac["mag(z)"], CENTRE)
    assert abs(20 * math.log10(settled) - expected) < 0.2


def test_transient_frequency(runs):
    _, tran = runs
    time, signal = tran["time"], tran["v(a,b)"]
    window = (time > 60e-9) & (time < 118e-9)
    rising = np.nonzero((signal[window][:-1] < 0) & (signal[window][1:] >= 0))[0]
    t = time[window]
    s = signal[window]
    crossings = t[rising] - s[rising] * (t[rising + 1] - t[rising]) / (s[rising + 1] - s[rising])
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    assert abs(frequency - CENTRE) < 3e6


def test_transient_decay(runs):
    _, tran = runs
    times, amplitude = measure.envelope(tran["time"], tran["v(a,b)"], CENTRE)
    start, stop = 125e-9, 145e-9
    ratio = measure.value_at(times, amplitude, stop) / measure.value_at(times, amplitude, start)
    tau = 2 * RESISTANCE * CAPACITANCE
    found = -(stop - start) / math.log(ratio)
    assert found == pytest.approx(tau, rel=0.03)


def test_unstable_resonator_reads_negative(tmp_path):
    text = deck(f"i1 b a dc 0 ac {DRIVE}\nrneg a b {-RESISTANCE / 2}",
                f"ac lin 1 {CENTRE} {CENTRE}\nlet z = v(a,b)\nwrdata ac.txt real(z) imag(z)")
    spice.run_deck(text, tmp_path, "ac")
    table = spice.read_table(tmp_path / "ac.txt")
    assert not measure.is_stable(complex(table["real(z)"][0], table["imag(z)"][0]))


def test_missing_and_garbled_output(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text(" time v(a)\n 1e-9 0.1\n 2e-9 nope\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "garbled.txt")


def test_simulator_error_is_raised(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_deck("* broken\nr1 a 0 nomodel_here x\n.tran 1n 1n\n.end\n", tmp_path, "broken")
