"""ngspice in pipe mode on a resistive divider."""

import pytest

from gustel import spice

DIVIDER = """* divider
vin top 0 dc 1.0
rupper top middle 3k
rlower middle 0 1k
.end
"""


@pytest.fixture
def pipe(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    session = spice.Pipe(tmp_path, spice.environment(tmp_path), "divider")
    session.command(["source divider.sp"])
    yield session
    session.close()


def test_operating_point_of_divider(pipe):
    values = spice.values(pipe.command(["op", "let middle = v(middle)", 'echo "middle = $&middle"']))
    assert values["middle"] == pytest.approx(0.25, rel=1e-6)


def test_altered_source_is_seen_by_the_next_batch(pipe):
    pipe.command(["alter vin dc=2.0"])
    values = spice.values(pipe.command(["op", "let middle = v(middle)", 'echo "middle = $&middle"']))
    assert values["middle"] == pytest.approx(0.5, rel=1e-6)


def test_batches_are_logged(pipe):
    pipe.command(["op", 'echo "logged = 1"'])
    assert "logged = 1" in pipe.log.read_text()


def test_unknown_command_fails(pipe):
    with pytest.raises(spice.SimulationError):
        pipe.command(["opp"])


def test_command_after_ngspice_quit_fails(pipe):
    with pytest.raises(spice.SimulationError):
        pipe.command(["quit"])
    with pytest.raises(spice.SimulationError):
        pipe.command(["op"])


def test_missing_deck_fails(tmp_path):
    session = spice.Pipe(tmp_path, spice.environment(tmp_path), "missing")
    with pytest.raises(spice.SimulationError):
        session.command(["source nothing.sp"])
