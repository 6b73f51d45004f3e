"""The two-pole filter on its bench fixture: AC points over three codes, the sign test and the trim."""

import argparse

from . import measure, spice
from .macro import ROW_CENTRE, Macro, bits, code_lines
from .trim2 import Point2, Trim2, signed_step

FIXTURE2 = spice.ROOT / "benches" / "fixture2.spice"

# 4 MHz steps, as the one-pole's, and wide enough for the rejection at 200 MHz from any centre
# the trim can reach. Against 2 MHz steps the ripple at the trimmed codes moved by 0.001 dB at
# typical.
SWEEP2 = (2.1e9, 2.8e9, 176)
# The sign test sweeps 150 MHz either side of the point's centre in 5 MHz steps. A mode with a
# net conductance just below zero has a peak a few MHz wide, but its negative real part still
# outweighs the other mode's positive one 2.5 MHz from that peak.
PROBE2 = (150e6, 61)

RIPPLE_SPAN = 20e6


def code_lines2(fc, qc, nc, vdd):
    """alter lines that set the three codes on the fixture's pin sources."""
    lines = code_lines(fc, qc, vdd)
    return lines + [f"alter vnc{3 - index} dc={vdd * bit}" for index, bit in enumerate(bits(nc, 4))]


class Macro2(Macro):
    def __init__(self, session=None, vdd=None, temp=None):
        super().__init__(session or spice.Session(top="gustel2"), vdd, temp)

    fixture = FIXTURE2

    def parameters(self, fc=0, qc=0, nc=0):
        return f".param fcode={fc} qcode={qc} ncode={nc}"

    def code_alters(self, fc, qc, nc):
        return code_lines2(fc, qc, nc, self.vdd)

    def probe_sources(self, waveform):
        """The pulse goes into tank 1; tank 2's probe stays quiet."""
        return [f"iprobe1 l1n l1p {waveform}", "iprobe2 l2n l2p 0"]

    def codes_of(self, result):
        return result.fc, result.qc, result.nc

    def context_at(self, codes, centre):
        fc, qc, nc = codes
        return self.context(fc, qc, centre, nc)

    def ac_sources(self):
        return ["vpd pdsrc 0 0", "vemf emf 0 dc 0 ac 1",
                "iprobe1 l1n l1p dc 0 ac 0", "iprobe2 l2n l2p dc 0 ac 0"]

    def respond(self, triples):
        """AC response at each (fc, qc, nc); the sign test is left to stability()."""
        folder = self.session.folder
        commands = []
        for fc, qc, nc in triples:
            output = folder / f"ac_{fc}_{qc}_{nc}.txt"
            output.unlink(missing_ok=True)
            commands += code_lines2(fc, qc, nc, self.vdd)
            commands += [
                "alter @vemf[acmag]=1", "alter @iprobe1[acmag]=0", "alter @iprobe2[acmag]=0",
                f"ac lin {SWEEP2[2]} {SWEEP2[0]} {SWEEP2[1]}",
                "let pins = v(outp,outn) / v(inp,inn)",
                "let source = v(outp,outn) / v(emf)",
                f"wrdata {output.name} mag(pins) mag(source)",
                "destroy",
            ]
        self.open().command(commands)
        return {triple: self.read_point(*triple) for triple in triples}

    def read_point(self, fc, qc, nc):
        ac = spice.read_table(self.session.folder / f"ac_{fc}_{qc}_{nc}.txt")
        self.responses[(fc, qc, nc)] = ac
        freq, gain = ac["frequency"], ac["mag(pins)"]
        try:
            centre, bandwidth, _ = measure.passband(freq, gain)
            ripple = measure.ripple(freq, gain, centre, RIPPLE_SPAN)
            tilt = measure.tilt(freq, gain, centre, bandwidth)
            flatness = measure.flatness(freq, gain, centre, RIPPLE_SPAN)
        except measure.MeasurementError:
            return None
        return Point2(fc, qc, nc, centre / 1e6, bandwidth / 1e6, ripple, tilt, flatness, None)

    def stability(self, point):
        """Sign test: the real part of tank 1's driving-point impedance at each of its peaks.

        Both modes of the pair load tank 1, because the tanks match within a few MHz and the
        coupling is about 390 uS against that, so a mode with net negative conductance shows in
        tank 1's impedance as it does in tank 2's. Reading tank 1 alone halves the cost of every
        sign test, which is an AC analysis with its own operating point.
        """
        fc, qc, nc = point.fc, point.qc, point.nc
        # a bare set of codes from the search has no centre yet
        centre = (getattr(point, "centre", None) or ROW_CENTRE) * 1e6
        output = self.session.folder / f"z_{fc}_{qc}_{nc}.txt"
        output.unlink(missing_ok=True)
        self.open().command([
            *code_lines2(fc, qc, nc, self.vdd),
            "alter @vemf[acmag]=0", "alter @iprobe1[acmag]=1", "alter @iprobe2[acmag]=0",
            f"ac lin {PROBE2[1]} {centre - PROBE2[0]} {centre + PROBE2[0]}",
            "let z = v(l1p,l1n)",
            f"wrdata {output.name} real(z) imag(z)",
            "destroy",
        ])
        probe = spice.read_table(output)
        return measure.coupled_stable(probe["frequency"], probe["real(z)"] + 1j * probe["imag(z)"])

    def search(self):
        return Trim2(self.respond, stability=self.stability)

    def figures_at(self, fc, qc, nc):
        """Passband figures, centre gain and rejection at 200 MHz at one set of codes."""
        ac = self.responses[(fc, qc, nc)]
        freq, gain = ac["frequency"], ac["mag(pins)"]
        centre, bandwidth, peak_db = measure.passband(freq, gain)
        return {
            "centre": centre,
            "bandwidth": bandwidth,
            "ripple_db": measure.ripple(freq, gain, centre, RIPPLE_SPAN),
            "tilt_db": measure.tilt(freq, gain, centre, bandwidth),
            "gain_db": measure.gain_at(freq, gain, centre),
            "peak_gain_db": peak_db,
            "source_gain_db": measure.gain_at(freq, ac["mag(source)"], centre),
            "rejection_db": measure.rejection(freq, gain, centre, 200e6),
        }

    def context(self, fc, qc, centre, nc=0):
        figures = super().context(fc, qc, centre)
        figures["ncode"] = nc
        figures["nc_step"] = signed_step(nc)
        return figures


def for_top(name, **options):
    """The bench fixture of a macro top, for benches that serve both. The options (session, vdd,
    temp) go to the macro."""
    if name == "gustel2":
        return Macro2(**options)
    if name == "gustel":
        return Macro(**options)
    raise spice.SimulationError(f"no macro top named {name!r}")


def top_option(description):
    """A bench's command line: --top gustel or gustel2."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--top", default="gustel", help="macro top: gustel or gustel2")
    return for_top(parser.parse_args().top)
