# Drift with the codes held

The specification's rows retrim the filter at every corner, but a receiver trims once and then
holds the codes while the die warms, cools and sees its supply move. With the codes held, the
net conductance of the tank follows the coil's series loss (TopMetal2, 3800 ppm/K) and the
Q array's transconductance, and bandwidth magnifies any change of it about four times. This
page records how far a trim made at 1.20 V and 27 C holds, and how far it is from oscillation.

## The run

`make drift` runs `benches/drift.py`. For each MOS process it trims at 1.20 V and 27 C with the
trim bench's own search and grid, then holds both codes and runs one macro AC analysis at each
point below. The held points use a 1 MHz grid (1101 points from 1.9 to 3.0 GHz) instead of the
trim's 4 MHz, because the passband narrows to a few MHz close to oscillation.

| Sweep | Points |
|---|---|
| Temperature at 1.20 V | -20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 85 C |
| Supply at 27 C | 1.08, 1.32 V |

Each point reports the centre, the -3 dB bandwidth and the gain from `Macro.figures_at`, and the
sign test on the lp-ln impedance at the centre (stable or oscillating). At -20 C the script also
finds the lowest Q code that oscillates at the held frequency code, and runs one wake-up
transient with the held codes. That transient releases pd at 5 ns and kicks the tank 20 ns
later with the ring-down bench's pulse (100 uA for 20 ps from lp to ln), because ngspice devices
are silent in transient and an unstable tank would otherwise wait for numerical noise to start.
It runs to 405 ns under the ring-down settings (trapezoidal, 8 ps), and the output envelope is
averaged over its last 50 ns.

The processes are paired with passives as in the lock. tt uses typical passives, ss uses
worst-case rppd and cap_cmim, and ff uses best-case ones. Every point is a corner of its own,
named for instance `drift_ss_1p20v_minus20c`, and runs in its own folder under `build/drift/`.
The tables are written to `build/drift/summary.md`. The script exits non-zero when a process
fails or a point has no measurable passband.

All figures here are from the five schematic blocks with the drawn Q array's extracted netlist
(build/pex/gustel_qarray.spice), run on 2026-12-21 with `make drift` (`python3
benches/drift.py`, two processes at a time) on the circuits of commit 4a2c00e. An earlier run
on the schematic array (2026-12-20, commit f93cf44) gave the same bandwidths within 1 MHz and
temperature edges within 0.7 K; its centres lay 2 to 9 MHz higher at its own trimmed codes,
which sit about 10 MHz apart.

## Results

Each process trims to the same Q code within one, and the trimmed codes are nine Q codes below
the first code that oscillates at 1.20 V and 27 C.

| Process | Passives | fc | qc | Centre (MHz) | Bandwidth (MHz) |
|---|---|---|---|---|---|
| tt | typical | 15 | 16 | 2436.3 | 60.9 |
| ss | wcs | 6 | 16 | 2438.1 | 60.7 |
| ff | bcs | 26 | 15 | 2439.9 | 57.8 |

### Temperature at 1.20 V

| Temperature (C) | tt centre (MHz) | tt bandwidth (MHz) | ss centre (MHz) | ss bandwidth (MHz) | ff centre (MHz) | ff bandwidth (MHz) |
|---|---|---|---|---|---|---|
| -20 | 2438.3 | 8.9 (oscillates) | 2440.2 | 8.9 (oscillates) | 2441.8 | 12.1 (oscillates) |
| -10 | 2437.8 | 5.6 | 2439.7 | 5.6 | 2441.4 | 2.5 |
| 0 | 2437.4 | 20.3 | 2439.2 | 20.3 | 2441.0 | 17.2 |
| 10 | 2437.0 | 35.2 | 2438.8 | 35.1 | 2440.6 | 32.1 |
| 20 | 2436.6 | 50.3 | 2438.3 | 50.2 | 2440.2 | 47.2 |
| 27 | 2436.3 | 60.9 | 2438.1 | 60.7 | 2439.9 | 57.8 |
| 30 | 2436.2 | 65.4 | 2437.9 | 65.3 | 2439.8 | 62.4 |
| 40 | 2435.9 | 80.7 | 2437.5 | 80.5 | 2439.5 | 77.7 |
| 50 | 2435.5 | 96.0 | 2437.2 | 95.8 | 2439.2 | 93.0 |
| 60 | 2435.2 | 111.3 | 2436.8 | 111.1 | 2438.9 | 108.4 |
| 70 | 2434.9 | 126.7 | 2436.5 | 126.4 | 2438.7 | 123.8 |
| 80 | 2434.6 | 142.1 | 2436.1 | 141.8 | 2438.4 | 139.3 |
| 85 | 2434.5 | 149.8 | 2435.9 | 149.4 | 2438.3 | 147.0 |

Every point is stable by the sign test except -20 C. The gain at the centre rises as the
passband narrows, from 10.4 dB at 27 C to 31.6 dB at -10 C (tt), and falls to 1.6 dB at 85 C.
The AC width alone cannot tell the two apart. At -20 C the passband is 8.9 MHz wide (tt) and
looks like a stable one, but the net conductance is negative.

### Supply at 27 C

| Supply (V) | tt centre (MHz) | tt bandwidth (MHz) | ss centre (MHz) | ss bandwidth (MHz) | ff centre (MHz) | ff bandwidth (MHz) |
|---|---|---|---|---|---|---|
| 1.08 | 2435.4 | 73.2 | 2436.4 | 73.3 | 2439.9 | 69.4 |
| 1.20 | 2436.3 | 60.9 | 2438.1 | 60.7 | 2439.9 | 57.8 |
| 1.32 | 2437.1 | 50.3 | 2439.5 | 50.0 | 2440.0 | 47.8 |

### Edges, oscillation and wake-up

The edges are interpolated linearly between the points above, walking away from the trim point
until the bandwidth leaves 50 to 70 MHz (the centre never leaves 2430 to 2450 MHz). The onset of
oscillation is where the bandwidth, counted negative when the sign test fails, crosses zero.

| Process | Cold edge (C) | Hot edge (C) | Low supply edge (V) | High supply edge (V) | Oscillation onset (C) | First oscillating qc at 27 C | First oscillating qc at -20 C | Envelope 40 ns after release (mV) | Envelope, last 50 ns (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 19.8 | 33.0 | 1.111 | beyond 1.32 | -13.8 | 25 | 15 | 1.86 | 81.8 |
| ss | 19.9 | 33.1 | 1.112 | 1.320 | -13.8 | 25 | 15 | 1.83 | 80.6 |
| ff | 21.9 | 35.0 | beyond 1.08 | 1.294 | -11.7 | 24 | 14 | 2.30 | 98.3 |

The wake-up transient at -20 C confirms the sign test. The kick leaves about 2 mV at the output,
and instead of ringing down it grows into a limit cycle of 81 to 98 mV that holds steady (its
envelope varies by under 0.1% over the last 50 ns). A held trim from 27 C therefore oscillates
after wake-up at -20 C in every process.

The centre hardly moves. Over the whole range it stays within 2 MHz of its trimmed value, so
the frequency code never needs a retrim for drift. The bandwidth moves by about 1.5 MHz/K and
by about -0.095 MHz/mV of supply, and it is the bandwidth that sets every limit below. The three
processes behave almost alike, because the tail currents come from the external reference and
the coil's loss does not depend on the MOS corner.

## Rule for the receiver

A trim that lands near 60 MHz at 1.20 V holds the specification's 50 to 70 MHz window for 6 to
8 K of cooling or warming (-7.2 and +6.0 K at tt, -7.1 and +6.1 K at ss, -5.1 and +8.0 K at ff
from its 57.8 MHz trim), for about 90 mV of supply drop (-89 mV at tt, -88 mV at ss) and for
over 90 mV of supply rise (+94 mV at ff, more than +120 mV at tt). Temperature and supply were
only moved one at a time, so a receiver should assume that their effects add. For example, a trim at 27 C and
1.20 V that has since cooled by 4 K and lost 50 mV of supply is still about 60 - 6 + 5 = 59 MHz
wide. A trim that landed away from 60 MHz has less room on one side, by 0.66 K per MHz.

The filter oscillates once the die has cooled about 40 K below its trim temperature (onset at
-11.7 to -13.8 C after a trim at 27 C). At the trim point the first oscillating Q code is nine
codes above the trimmed one, and cooling uses up about one code of that margin every 4.7 K. At
-20 C the held code is already one code above the first oscillating code.

For the receiver this gives three rules:

- Retrim the Q code whenever the temperature has moved 5 K or the supply 80 mV since the last
  trim. The frequency code needs no retrim for drift, because the centre moves at most 2 MHz
  over the whole range.
- Never wake the filter at codes trimmed more than 35 K warmer than the die. Such a filter is
  under 10 MHz wide and close to oscillation, and 40 K of cooling makes it oscillate after
  wake-up.
- Where a retrim is not possible, lower qc by one code for every 4.7 K of cooling and raise it by
  one code for every 4.7 K of warming from the trim temperature. This tracking was derived from
  the tables and has not been run as a bench.

What was not run: held codes at the crossing corners, temperature and supply moved together,
mismatch samples, a wake-up transient at 85 C (the filter is 147 to 150 MHz wide and stable
there by the sign test), and layout of the blocks other than the Q array.
