# Drift with the codes held

The specification's rows retrim the filter at every corner, but a receiver trims once and then
holds the codes while the die warms, cools and sees its supply move. With the codes held, the
net conductance of the tank follows the coil's series loss (TopMetal2, 3800 ppm/K) and the
Q array's transconductance, and bandwidth magnifies any change of it about four times. This
page records how far a trim made at 1.20 V and 27 C holds, and how far it is from oscillation.

## The run

`make drift` runs `benches/drift.py` for each top, the one-pole first. For each MOS process it
trims at 1.20 V and 27 C with the trim bench's own search and grid, then holds the codes (fc and
qc, and nc for the two-pole) and runs one macro AC analysis at each point below. The held points
use a 1 MHz grid instead of the trim's 4 MHz (1101 points from 1.9 to 3.0 GHz for the one-pole,
701 from 2.1 to 2.8 GHz for the two-pole), because the passband narrows to a few MHz close to
oscillation.

| Sweep | Points |
|---|---|
| Temperature at 1.20 V | -20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 85 C |
| Supply at 27 C | 1.08, 1.32 V |

Each point reports the centre, the -3 dB bandwidth, the gain (and the two-pole's ripple) from
the trim bench's own figures, and the sign test at the centre (stable or oscillating). The codes
to oscillation are counted as the held bench counts them, from the held qc up to the lowest Q
code that oscillates with the other codes held, and negative when the held code oscillates
itself, at 27 C and at -20 C. At -20 C the script also runs one wake-up transient with the held
codes. That transient releases pd at 5 ns and kicks the tank (tank 1 of the two-pole) 20 ns
later with the ring-down bench's pulse (100 uA for 20 ps), because ngspice devices are silent
in transient and an unstable tank would otherwise wait for numerical noise to start. It runs to
405 ns under the ring-down settings (trapezoidal, 8 ps), and the output envelope is averaged
over its last 50 ns. The held trim rings down when that late envelope is under a tenth of the
envelope 40 ns after release, and the script fails when it does not.

The processes are paired with passives as in the lock. tt uses typical passives, ss uses
worst-case rppd and cap_cmim, and ff uses best-case ones. Every point is a corner of its own,
named for instance `drift_ss_1p20v_minus20c`, and runs in its own folder under
`build/drift/TOP/`. The tables are written to `build/drift/TOP/summary.md`. The script exits
non-zero when a process fails, a point has no measurable passband or a wake-up does not ring
down.

All figures here are from the schematic blocks with the drawn Q array's extracted netlist
(build/pex/gustel_qarray.spice), run on 2026-12-22 with `make drift` (`benches/drift.py`, two
processes at a time for each top, both tops side by side) on the circuits of commit d81cc93.
Both runs exited non-zero, because no held wake-up at -20 C rings down. The one-pole's figures
equal those of the previous run of this page (2026-12-21, the circuits of commit e735d5c) at
every point. The codes to oscillation at -20 C read -2 where that run printed -1, because the
count for an oscillating held code now stops at the highest stable code.

## One-pole

Each process trims to the same Q code within one. The first code that oscillates at 1.20 V and
27 C is nine Q codes above the trimmed one at tt and ss, and eight at ff.

| Process | Passives | fc | qc | Centre (MHz) | Bandwidth (MHz) |
|---|---|---|---|---|---|
| tt | typical | 15 | 16 | 2438.5 | 59.8 |
| ss | wcs | 6 | 16 | 2440.2 | 59.8 |
| ff | bcs | 26 | 15 | 2442.2 | 56.7 |

### One-pole, temperature at 1.20 V

| Temperature (C) | tt centre (MHz) | tt bandwidth (MHz) | ss centre (MHz) | ss bandwidth (MHz) | ff centre (MHz) | ff bandwidth (MHz) |
|---|---|---|---|---|---|---|
| -20 | 2440.5 | 9.9 (oscillates) | 2442.3 | 9.8 (oscillates) | 2444.1 | 13.1 (oscillates) |
| -10 | 2440.0 | 4.6 | 2441.8 | 4.7 | 2443.7 | 1.6 |
| 0 | 2439.6 | 19.3 | 2441.3 | 19.4 | 2443.2 | 16.1 |
| 10 | 2439.2 | 34.2 | 2440.9 | 34.2 | 2442.8 | 31.0 |
| 20 | 2438.8 | 49.2 | 2440.5 | 49.2 | 2442.5 | 46.1 |
| 27 | 2438.5 | 59.8 | 2440.2 | 59.8 | 2442.2 | 56.7 |
| 30 | 2438.4 | 64.4 | 2440.1 | 64.3 | 2442.1 | 61.3 |
| 40 | 2438.1 | 79.6 | 2439.7 | 79.6 | 2441.8 | 76.5 |
| 50 | 2437.7 | 94.9 | 2439.3 | 94.8 | 2441.5 | 91.9 |
| 60 | 2437.4 | 110.3 | 2438.9 | 110.1 | 2441.2 | 107.3 |
| 70 | 2437.1 | 125.7 | 2438.6 | 125.4 | 2441.0 | 122.7 |
| 80 | 2436.8 | 141.0 | 2438.2 | 140.8 | 2440.7 | 138.1 |
| 85 | 2436.7 | 148.7 | 2438.1 | 148.4 | 2440.6 | 145.8 |

Every point is stable by the sign test except -20 C. The gain at the centre rises as the
passband narrows, from 8.2 dB at 27 C to 31.0 dB at -10 C (tt, and 40.1 dB at ff with a 1.6 MHz
passband), and falls to -0.7 dB at 85 C. The AC width alone cannot tell the two apart. At -20 C
the passband is 9.9 MHz wide (tt) and looks like a stable one, but the net conductance is
negative.

### One-pole, supply at 27 C

| Supply (V) | tt centre (MHz) | tt bandwidth (MHz) | ss centre (MHz) | ss bandwidth (MHz) | ff centre (MHz) | ff bandwidth (MHz) |
|---|---|---|---|---|---|---|
| 1.08 | 2437.6 | 72.2 | 2438.5 | 72.4 | 2442.1 | 68.3 |
| 1.20 | 2438.5 | 59.8 | 2440.2 | 59.8 | 2442.2 | 56.7 |
| 1.32 | 2439.3 | 49.2 | 2441.6 | 49.0 | 2442.3 | 46.7 |

### One-pole, edges, oscillation and wake-up

The edges are interpolated linearly between the points above, walking away from the trim point
until the bandwidth leaves 50 to 70 MHz (the centre never leaves 2430 to 2450 MHz). The onset of
oscillation is where the bandwidth, counted negative when the sign test fails, crosses zero.
The codes to oscillation are those of the held bench's count above, so -2 means that the held
code is one above the lowest code that oscillates. The envelopes are those of
the wake-up transient at -20 C.

| Process | Cold edge (C) | Hot edge (C) | Low supply edge (V) | High supply edge (V) | Oscillation onset (C) | Codes to oscillation at 27 C | Codes to oscillation at -20 C | Envelope 40 ns after release (mV) | Envelope, last 50 ns (mV) | Rings down |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.5 | 33.7 | 1.101 | 1.311 | -13.2 | 9 | -2 | 1.98 | 86.4 | no |
| ss | 20.5 | 33.7 | 1.103 | 1.309 | -13.2 | 9 | -2 | 1.94 | 84.7 | no |
| ff | 22.6 | 35.7 | beyond 1.08 | 1.280 | -11.1 | 8 | -2 | 2.46 | 103 | no |

The wake-up transient at -20 C confirms the sign test. The kick leaves about 2 mV at the output,
and instead of ringing down it grows into a limit cycle of 85 to 103 mV that holds steady (its
envelope varies by under 0.1% over the last 50 ns). A held trim from 27 C therefore oscillates
after wake-up at -20 C in every process.

The centre hardly moves. Over the whole range it stays within 2.1 MHz of its trimmed value, so
the frequency code never needs a retrim for drift. The bandwidth moves by about 1.5 MHz/K and
by about -0.095 MHz/mV of supply, and it is the bandwidth that sets every limit below. The three
processes behave almost alike, because the tail currents come from the external reference and
the coil's loss does not depend on the MOS corner.

## Two-pole

The two-pole trims to fc 13, qc 19, nc 3 at tt (2445.1 MHz, 60.8 MHz wide, 0.56 dB of ripple), fc
5, qc 20, nc 3 at ss (2437.0 MHz, 60.0 MHz, 0.57 dB) and fc 25, qc 18, nc 3 at ff (2437.0 MHz,
60.8 MHz, 0.51 dB). The first oscillating Q code lies 6, 5 and 6 codes above the trimmed one at
1.20 V and 27 C. The table gives tt; ss and ff follow it within a few MHz and a few tenths of a
dB, and `build/drift/gustel2/summary.md` of the run holds all three.

| Temperature (C) | Centre (MHz) | Bandwidth (MHz) | Gain (dB) | Ripple (dB) | Sign test |
|---|---|---|---|---|---|
| -20 | 2447.2 | 60.4 | 7.6 | 0.56 | oscillates |
| -10 | 2446.8 | 56.1 | 10.0 | 2.85 | oscillates |
| 0 | 2425.0 | 4.2 | 25.7 | 22.8 | oscillates |
| 10 | 2425.7 | 11.4 | 17.4 | 14.3 | stable |
| 20 | 2445.5 | 58.7 | 8.5 | 1.22 | stable |
| 27 | 2445.1 | 60.9 | 6.3 | 0.56 | stable |
| 40 | 2444.3 | 62.9 | 2.2 | 1.04 | stable |
| 50 | 2443.7 | 67.2 | -0.9 | 1.04 | stable |
| 60 | 2443.1 | 73.4 | -3.7 | 0.92 | stable |
| 85 | 2441.6 | 93.0 | -9.6 | 0.61 | stable |
| 27, 1.08 V | 2443.8 | 61.8 | 3.2 | 0.95 | stable |
| 27, 1.32 V | 2446.1 | 58.5 | 8.9 | 1.37 | stable |

On cooling one mode of the coupled pair narrows first. Below about 18 C the response splits into
a narrow peak (11 MHz wide and 14 dB of ripple at 10 C), and below about 3 to 6 C that mode
oscillates while the other still shows a 56 to 60 MHz passband. At -20 C the AC response looks
like a good trim, 60.4 MHz wide with 0.56 dB of ripple, but the held codes are 5 to 6 codes
above the lowest oscillating one, and the wake-up transient grows from a 3.6 to 4.6 mV kick into
a limit cycle of 159 to 162 mV in every process. On warming the passband widens to 70 MHz at
about 55 C and to 93 MHz at 85 C with -9.6 dB of gain, while the ripple stays under 1.1 dB. The
supply moves the two-pole much less than the one-pole: from 1.08 to 1.32 V the bandwidth stays
between 56.7 and 61.8 MHz, and the ripple reaches 2.3 dB at ss and 1.32 V.

| Process | Cold edge (C) | Hot edge (C) | Oscillation onset (C) | Codes to oscillation at 27 C | Codes to oscillation at -20 C | Envelope 40 ns after release at -20 C (mV) | Envelope, last 50 ns (mV) | Rings down |
|---|---|---|---|---|---|---|---|---|
| tt | 18.2 | 54.6 | 2.7 | 6 | -5 | 3.61 | 159 | no |
| ss | 18.6 | 56.6 | 5.5 | 5 | -6 | 4.59 | 160 | no |
| ff | 18.2 | 54.5 | 2.7 | 6 | -5 | 3.97 | 162 | no |

The edges are where the bandwidth leaves 50 to 70 MHz. The held ripple row of the held bench
(at most 2 dB) is crossed about where the cold bandwidth edge lies, at 20 C at ss.

## Rule for the receiver

A trim that lands near 60 MHz at 1.20 V holds the specification's 50 to 70 MHz window for about
6.5 K of cooling or warming (-6.5 and +6.7 K at tt and ss from their 59.8 MHz trims), for about
100 mV of supply drop (-99 mV at tt, -97 mV at ss) and for about 110 mV of supply rise
(+111 mV at tt, +109 mV at ss). The ff trim landed at 56.7 MHz, nearer the lower bound, and
holds for 4.4 K of cooling, 8.7 K of warming, more than 120 mV of supply drop and 80 mV of
supply rise. Temperature and supply were only moved one at a time, so a receiver should assume
that their effects add. For example, a trim at 27 C and 1.20 V that has since cooled by 4 K and
lost 50 mV of supply is still about 60 - 6 + 5 = 59 MHz wide. A trim that landed away from
60 MHz has less room on one side, by 0.66 K or about 10 mV per MHz.

The filter oscillates once the die has cooled 38 to 40 K below its trim temperature (onset at
-11.1 to -13.2 C after a trim at 27 C). At the trim point the first oscillating Q code is nine
codes above the trimmed one (eight at ff), and cooling uses up that margin at about one code
every 4.5 K (nine codes over the 40.2 K down to the onset at tt and ss, eight over 38.1 K at ff,
which is one every 4.8 K). At -20 C the held code is already one code above the first
oscillating code, and the wake-up transient there does not ring down in any process.

For the receiver this gives three rules:

- Retrim the Q code whenever the temperature has moved 4 K or the supply 70 mV since the last
  trim. These thresholds lie below the narrowest edges above, 4.4 K of cooling and 80 mV of
  supply rise at ff. The frequency code needs no retrim for drift, because the centre moves at
  most 2.1 MHz over the whole range.
- Never wake the filter at codes trimmed more than 35 K warmer than the die. Such a filter is
  under 10 MHz wide and close to oscillation, and 38 K of cooling (40 K at tt and ss) makes it
  oscillate.
- Where a retrim is not possible, lower qc by one code for every 4.5 K of cooling and raise it by
  one code for every 4.5 K of warming from the trim temperature. This tracking was derived from
  the tables and has not been run as a bench.

The two-pole holds its window for about 9 K of cooling and 28 K of warming from a 27 C trim, and
it oscillates after 21 to 24 K of cooling, so for the two-pole:

- Retrim whenever the temperature has fallen 6 K or risen 20 K since the last trim. The supply
  needs no retrim over 1.08 to 1.32 V by the bandwidth, but the ripple reaches 2.3 dB at 1.32 V
  at ss.
- Never wake the two-pole at codes trimmed more than 20 K warmer than the die. Its AC response
  there can look like a good trim while one mode oscillates.

The one-pole rules above hold as they were. A retrim needs an AC sweep that the receiver does
not have, so these rules stand in for the temperature tracking that the held rows ask for, which
no recorded attempt delivered in a form that could be released (doc/failures.rst).

What was not run: held codes at the crossing corners, temperature and supply moved together,
mismatch samples, a wake-up transient at 85 C (the one-pole is 146 to 149 MHz wide there and the
two-pole 92 to 94 MHz, both stable by the sign test), and layout of the blocks other than the
Q array.
