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

All figures here are from the schematic (transistors with estimated wire loads), run on
2026-12-20 with `make drift` (`python3 benches/drift.py --jobs 2`) on the circuits of commit
f93cf44. That top carried 19 fF of bus on lp and ln without the drawn Q array's extracted
wiring. The present top carries 98 fF a side, which lowers the centre at the same codes by about
three frequency codes. The trim takes that up, and the held-code bandwidths do not depend on it.

## Results

Each process trims to the same Q code within one, and the trimmed codes are nine or ten Q codes
below the first code that oscillates at 1.20 V and 27 C.

| Process | Passives | fc | qc | Centre (MHz) | Bandwidth (MHz) |
|---|---|---|---|---|---|
| tt | typical | 17 | 16 | 2445.1 | 59.9 |
| ss | wcs | 8 | 16 | 2444.9 | 60.1 |
| ff | bcs | 29 | 15 | 2441.7 | 58.1 |

### Temperature at 1.20 V

| Temperature (C) | tt centre (MHz) | tt bandwidth (MHz) | ss centre (MHz) | ss bandwidth (MHz) | ff centre (MHz) | ff bandwidth (MHz) |
|---|---|---|---|---|---|---|
| -20 | 2446.8 | 10.0 (oscillates) | 2446.9 | 9.6 (oscillates) | 2443.4 | 11.9 (oscillates) |
| -10 | 2446.4 | 4.6 | 2446.4 | 4.9 | 2443.0 | 2.7 |
| 0 | 2446.0 | 19.3 | 2446.0 | 19.6 | 2442.6 | 17.4 |
| 10 | 2445.6 | 34.2 | 2445.6 | 34.5 | 2442.3 | 32.4 |
| 20 | 2445.3 | 49.3 | 2445.2 | 49.5 | 2441.9 | 47.5 |
| 27 | 2445.1 | 59.9 | 2444.9 | 60.1 | 2441.7 | 58.1 |
| 30 | 2445.0 | 64.5 | 2444.8 | 64.7 | 2441.6 | 62.7 |
| 40 | 2444.6 | 79.8 | 2444.5 | 79.9 | 2441.4 | 78.0 |
| 50 | 2444.4 | 95.1 | 2444.1 | 95.2 | 2441.1 | 93.3 |
| 60 | 2444.1 | 110.5 | 2443.8 | 110.6 | 2440.9 | 108.8 |
| 70 | 2443.8 | 125.9 | 2443.5 | 125.9 | 2440.7 | 124.2 |
| 80 | 2443.6 | 141.3 | 2443.2 | 141.3 | 2440.4 | 139.7 |
| 85 | 2443.4 | 149.0 | 2443.0 | 149.0 | 2440.3 | 147.4 |

Every point is stable by the sign test except -20 C. The gain at the centre rises as the
passband narrows, from 10.6 dB at 27 C to 33 dB at -10 C (tt), and falls to 1.7 dB at 85 C.
The AC width alone cannot tell the two apart. At -20 C the passband is 10.0 MHz wide (tt) and looks
like a stable one, but the net conductance is negative.

### Supply at 27 C

| Supply (V) | tt centre (MHz) | tt bandwidth (MHz) | ss centre (MHz) | ss bandwidth (MHz) | ff centre (MHz) | ff bandwidth (MHz) |
|---|---|---|---|---|---|---|
| 1.08 | 2444.3 | 72.4 | 2443.5 | 72.9 | 2441.8 | 69.8 |
| 1.20 | 2445.1 | 59.9 | 2444.9 | 60.1 | 2441.7 | 58.1 |
| 1.32 | 2445.7 | 49.2 | 2446.2 | 49.2 | 2441.6 | 48.0 |

### Edges, oscillation and wake-up

The edges are interpolated linearly between the points above, walking away from the trim point
until the bandwidth leaves 50 to 70 MHz (the centre never leaves 2430 to 2450 MHz). The onset of
oscillation is where the bandwidth, counted negative when the sign test fails, crosses zero.

| Process | Cold edge (C) | Hot edge (C) | Low supply edge (V) | High supply edge (V) | Oscillation onset (C) | First oscillating qc at 27 C | First oscillating qc at -20 C | Envelope 40 ns after release (mV) | Envelope, last 50 ns (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20.5 | 33.6 | 1.103 | 1.311 | -13.2 | 25 | 15 | 2.00 | 85.5 |
| ss | 20.3 | 33.5 | 1.107 | 1.312 | -13.4 | 26 | 15 | 1.93 | 82.8 |
| ff | 21.7 | 34.8 | beyond 1.08 | 1.296 | -11.8 | 24 | 14 | 2.28 | 96.7 |

The wake-up transient at -20 C confirms the sign test. The kick leaves about 2 mV at the output,
and instead of ringing down it grows into a limit cycle of 83 to 97 mV that holds steady (its
envelope varies by under 0.1% over the last 50 ns). A held trim from 27 C therefore oscillates
after wake-up at -20 C in every process.

The centre hardly moves. Over the whole range it stays within 2 MHz of its trimmed value, so
the frequency code never needs a retrim for drift. The bandwidth moves by about 1.5 MHz/K and
by about -0.095 MHz/mV of supply, and it is the bandwidth that sets every limit below. The three
processes behave almost alike, because the tail currents come from the external reference and
the coil's loss does not depend on the MOS corner.

## Rule for the receiver

A trim that lands on 60 MHz at 1.20 V holds the specification's 50 to 70 MHz window for about
6.5 K of cooling or warming and for about 100 mV of supply in either direction (-97 and +111 mV
at tt). Temperature and supply were only moved one at a time, so a receiver should assume
that their effects add. For example, a trim at 27 C and
1.20 V that has since cooled by 4 K and lost 50 mV of supply is still about 60 - 6 + 5 = 59 MHz
wide. A trim that landed away from 60 MHz has less room on one side, by 0.66 K per MHz.

The filter oscillates once the die has cooled about 40 K below its trim temperature (onset at
-11.8 to -13.4 C after a trim at 27 C). At the trim point the first oscillating Q code is nine
or ten codes above the trimmed one, and cooling uses up about one code of that margin every 4.5 K. At
-20 C the held code is already one code above the first oscillating code.

For the receiver this gives three rules:

- Retrim the Q code whenever the temperature has moved 6 K or the supply 100 mV since the last
  trim. The frequency code needs no retrim for drift, because the centre moves at most 2 MHz
  over the whole range.
- Never wake the filter at codes trimmed more than 35 K warmer than the die. Such a filter is
  under 10 MHz wide and close to oscillation, and 40 K of cooling makes it oscillate after
  wake-up.
- Where a retrim is not possible, lower qc by one code for every 4.5 K of cooling and raise it by
  one code for every 4.5 K of warming from the trim temperature. This tracking was derived from
  the tables and has not been run as a bench.

What was not run: held codes at the crossing corners, temperature and supply moved together,
mismatch samples, a wake-up transient at 85 C (the filter is 148 MHz wide and stable there by
the sign test), and the extracted layout.
