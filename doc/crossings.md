# Crossing corners

The five locked corners keep the kit's corners together: slow MOS always meets worst-case
resistors and capacitors, and fast MOS always meets best-case ones. A real wafer can cross them,
and the supply need not follow the MOS corner either. We therefore run each block's own
self-check deck and the macro trim at five crossings that the specification's ranges allow
(1.08 to 1.32 V, -20 to 85 C). They are defined in `benches/crossings.toml` in the same form
as the locked corners, and `gustel/spice.py` finds a corner name there when the lock does not
hold it.

| Crossing | MOS | Supply (V) | Temperature (C) | rppd, cap_cmim, hbt | What it stresses |
|---|---|---|---|---|---|
| slow_cold_bcs | ss | 1.08 | -20 | bcs | Slow and cold against the least capacitance, so the top of the frequency code |
| slow_hot_bcs | ss | 1.08 | 85 | bcs | Slow and hot against low resistance, so the input pair's gate bias |
| fast_hot_low_bcs | ff | 1.08 | 85 | bcs | Fast and hot at low supply, with the least capacitance |
| fast_hot_low_wcs | ff | 1.08 | 85 | wcs | Fast and hot at low supply, with the most capacitance |
| fast_cold_wcs | ff | 1.32 | -20 | wcs | Fast and cold against the most capacitance, so the bottom of the frequency code |

The bipolar corner (hbt) is listed for completeness. The macro holds no HBT, so the header
does not load that library.

## Running it

`make crossings` runs `benches/crossings.py`. For every crossing it runs the five block decks
(`python3 -m gustel.blocks BLOCK --corner NAME`) and the trim bench exactly as `make trim` runs
it (`SIGNOFF_CORNER=NAME python3 benches/trim.py`). After each trim it takes one operating
point of the whole macro at the trimmed codes, because the gm deck biases `vg_in` from a bench
replica and only the macro sees the bias block's own `vg_in` at the crossing. Each run has its
own folder, `build/crossings/NAME/RUN/`, with its deck, log and `output.txt`, and the tables
below are written to `build/crossings/summary.md`. At most two simulations run at once
(`--jobs 1` halves that). The script exits non-zero when a run fails, when a figure has no
fresh value or when a specification row (center, bandwidth, rejection) is missed. Misses of the
design plan's budgets are printed but do not fail the run.

The same script runs the block decks at the locked corners for comparison:
`python3 benches/crossings.py --corner typical --corner slow_cold --corner slow_hot --corner
fast_cold --corner fast_hot --run gustel_bias --run gustel_gm --run gustel_capbank --run
gustel_qarray --run gustel_buffer --out build/crossings/lock`.

## Results

The macro trim and headroom figures and the gustel_gm rows of the block-deck table are from
the five schematic blocks with the drawn Q array's extracted netlist
(build/pex/gustel_qarray.spice, `make pex`), run on 2026-12-21 with
`GUSTEL_QARRAY=build/pex/gustel_qarray.spice python3 benches/crossings.py --run gustel_gm --run
trim --out build/crossings/a1` (two simulations at a time) on the circuits of commit e735d5c,
after the input stage was scaled to 0.75 for the in-band P1dB (doc/failures.rst).

The other block-deck rows (gustel_bias, gustel_capbank, gustel_qarray and gustel_buffer) were
not rerun. They come from the full run of the same day on the circuits of commit 4a2c00e,
`GUSTEL_QARRAY=build/pex/gustel_qarray.spice python3 benches/crossings.py` (the command that
`make crossings` runs, two simulations at a time). The capacitor bank, the Q array and the
buffer have not changed since. The bias block has since gained the compensation of the vg_in
loop (a series RC from drvgate to vdd, commit 6fb2b19), which does not move its operating point,
but its settling rows were not remeasured with it. Every block deck is schematic (transistors
with estimated wire loads), because the Q array's own deck probes its devices by name. The
locked-corner figures quoted for comparison come from the second command above, run on
2026-12-20 on the circuits before the bank was widened and before the input stage was scaled.

### Macro trim

Every crossing trims, and every specification row that the trim bench judges holds. The
trimmed frequency codes run from 5 to 27, so four codes of room stay at both ends.

| Figure | slow_cold_bcs | slow_hot_bcs | fast_hot_low_bcs | fast_hot_low_wcs | fast_cold_wcs |
|---|---|---|---|---|---|
| Frequency code fc | 27 | 25 | 25 | 5 | 7 |
| Q code qc | 9 | 34 | 30 | 29 | 4 |
| Centre (MHz) | 2440 | 2442 | 2441 | 2439 | 2437 |
| -3 dB bandwidth (MHz) | 58.4 | 57.5 | 60.8 | 61.5 | 60.2 |
| Gain, input pins to mixer input (dB) | 8.3 | 6.9 | 7.0 | 7.0 | 9.6 |
| Rejection at 200 MHz (dB) | 16.6 | 16.7 | 16.2 | 16.2 | 16.3 |
| Q codes to the first oscillating code | 9 | 10 | 10 | 10 | 8 |
| Bandwidth at qc 0 (MHz) | 118 | 257 | 249 | 242 | 91 |
| AC width at qc 63, oscillating (MHz) | 301 | 112 | 145 | 150 | 395 |
| Frequency step at the trimmed codes (MHz) | 8.9 | 9.0 | 9.0 | 11.7 | 11.6 |
| Largest bandwidth step next to qc (MHz) | 7.1 | 6.4 | 6.9 | 6.7 | 7.8 |
| Active power (mW) | 3.74 | 4.37 | 4.77 | 4.75 | 5.68 |
| Noise figure, estimate from .noise, 290 K source (dB) | 11.8 | 15.8 | 15.4 | 15.2 | 10.7 |

Code 0 stays wider than 75 MHz and code 63 oscillates everywhere, so the Q range covers the
crossings. fast_cold_wcs is the tightest case, with the narrowest code 0 (91 MHz), the largest
bandwidth step (7.8 MHz) and the fewest codes to oscillation (8).

Every crossing trims to the same codes as before the input stage was scaled. Against the run on
the circuits of commit 4a2c00e the gain is 2.1 to 2.2 dB lower, the noise figure 1.7 to 2.1 dB
higher, the centre 2 to 3 MHz higher and the power 0.21 to 0.33 mW lower, and slow_hot_bcs and
fast_hot_low_bcs have one code fewer to oscillation. The noise figure estimate reaches 15.2 to
15.8 dB at the three hot crossings. The specification's noise figure row applies at the typical corner
only, so no row is missed.

### Input pair headroom in the macro

This is the operating point at the trimmed codes, with `vg_in` from the bias block. The margin
is the drain-source voltage above the saturation voltage that the model reports.

| Figure | slow_cold_bcs | slow_hot_bcs | fast_hot_low_bcs | fast_hot_low_wcs | fast_cold_wcs |
|---|---|---|---|---|---|
| vg_target (V) | 0.850 | 0.803 | 0.718 | 0.764 | 0.865 |
| vg_in (V) | 0.867 | 0.822 | 0.743 | 0.781 | 0.902 |
| Tail margin (mV) | 56 | 12.5 | 39 | 67 | 179 |
| Pair margin (mV) | 71 | 88 | 138 | 105 | 237 |
| Tail current (uA) | 599 | 586 | 648 | 659 | 748 |
| Input device gm (mS) | 4.29 | 3.72 | 3.90 | 3.95 | 4.84 |
| Follower sink margin (mV) | 226 | 212 | 294 | 294 | 509 |

Against the run on the circuits of commit 4a2c00e, the tail current and the device gm are 0.75
times their old values within 0.3%, `vg_in` and the pair margin are within 1 mV, and the tail
margin is 1 to 3 mV smaller.

### Block decks

These are the figures that can stop a block. The locked corner nearest each crossing is
slow_cold, slow_hot, fast_hot, fast_hot and fast_cold in turn.

| Block | Figure | slow_cold_bcs | slow_hot_bcs | fast_hot_low_bcs | fast_hot_low_wcs | fast_cold_wcs |
|---|---|---|---|---|---|---|
| gustel_bias | bn_q line (uA/um) | 9.24 | 9.10 | 9.95 | 9.95 | 10.92 |
| gustel_bias | Slowest line to 1% (ns) | 14.2 | 16.1 | 15.1 | 15.1 | 12.5 |
| gustel_bias | Input gate bias to 1% (ns) | 28.6 | 28.2 | 30.9 | 28.4 | 34.6 |
| gustel_bias | Power-down current (nA) | 0.16 | 2.0 | 40.1 | 40.1 | 3.5 |
| gustel_gm | Tail margin, bench replica bias (mV) | 57 | 6 | 17 | 60 | 129 |
| gustel_gm | Pair margin, bench replica bias (mV) | 72 | 91 | 168 | 117 | 315 |
| gustel_gm | Differential gm (mS) | 1.84 | 1.62 | 1.64 | 1.69 | 1.93 |
| gustel_capbank | Range (MHz) | 277 | 277 | 279 | 286 | 291 |
| gustel_capbank | Largest step (MHz) | 10.7 | 10.7 | 10.7 | 11.2 | 11.3 |
| gustel_capbank | Largest loss, any code (uS) | 97 | 113 | 104 | 155 | 105 |
| gustel_capbank | Drains to 1% after wake-up (ns) | 35.9 | 42.8 | 33.5 | 38.2 | 24.6 |
| gustel_qarray | Negative conductance, code 0 (uS) | 1171 | 1038 | 1082 | 1082 | 1280 |
| gustel_qarray | Negative conductance, code 63 (uS) | 4867 | 4325 | 4509 | 4504 | 5318 |
| gustel_qarray | LSB (uS) | 58.6 | 52.1 | 54.3 | 54.2 | 64.0 |
| gustel_qarray | Step 3 to 4 (LSB) | 0.95 | 0.76 | 0.71 | 0.80 | 0.98 |
| gustel_qarray | Worst tail margin at code 63 (mV) | 108 | 77 | 158 | 158 | 396 |
| gustel_qarray | Leakage at code 63 in power-down (nA) | 0.04 | 1.4 | 60.9 | 60.9 | 1.7 |
| gustel_buffer | Output DC (V) | 0.392 | 0.427 | 0.517 | 0.517 | 0.692 |
| gustel_buffer | Sink margin (mV) | 229 | 211 | 300 | 300 | 528 |
| gustel_buffer | Follower margin (mV) | 415 | 326 | 243 | 243 | 361 |
| gustel_buffer | Gain, tank to mixer input (dB) | -2.83 | -3.17 | -3.09 | -3.13 | -2.60 |
| gustel_buffer | Power-down current (nA) | 0.0 | 3.2 | 45.2 | 45.2 | 1.5 |

No block stops working at a crossing. Every bias line settles within the 20 ns budget, every
bank drain within the 60 ns budget, and the largest frequency step stays under 12.5 MHz (11.3 MHz). The
power-down currents at fast and 85 C are lower at 1.08 V than at 1.32 V (fast_hot gives 45 nA
for the bias, 64 nA for the array and 47 nA for the buffer), so the pd_current row stays set by
fast_hot. The capacitor bank's largest loss is 155 uS at fast_hot_low_wcs, against a 100 uS budget in
the plan. The trim absorbs it, and the bandwidth row holds there.

## Findings

The input pair is the one block that comes close to an edge, and its gate bias is the cause. The
bias block sets a target (`vgtarget`) one replica Vgs above 15 uA through 18 kohm of rppd, and a
follower copies it onto `vg_in` with an offset that grows with the supply. An extra operating
point at fc 15 and qc 16 with `vgtarget` probed (schematic, on the circuits before the input
stage was scaled) shows both effects. The scaling kept the input devices' current density, which
the gate-target replica copies, and the crossings read the same `vg_in` as before within 1 mV.
Best-case rppd lowers the target by 35 to 46 mV against worst-case at the same MOS corner, and
at ff and 85 C the follower's offset falls from 135 mV at 1.32 V to 26 mV at 1.08 V. So `vg_in`
drops from 0.887 V at fast_hot to 0.743 V at fast_hot_low_bcs, and the tail of the input pair
keeps only 39 mV above its saturation edge. The worst crossing is slow_hot_bcs, with 12.5 mV.
The headroom table above gives that target as `vg_target` for every crossing.

The plan budgets 50 mV of tail and sink headroom at slow_cold and 1.08 V. Inside the macro that
budget is already missed at two locked corners (tail 36 mV at slow_hot, pair 43 mV at
slow_cold, from `benches/crossings.py`'s headroom point after its own trim, run with `--corner
slow_cold --corner slow_hot --run trim --out build/crossings/a1lock` on 2026-12-21 on the
circuits of commit e735d5c, extracted array). Before the input stage was scaled the same point
read 38 and 43 mV (2026-12-20, schematic). The crossings make the tail margin smaller still. The gm deck
alone reads lower margins (6 mV at slow_hot_bcs) because its `vg_in` comes from a bench replica
instead of the bias block.

We have not mended the input pair. The tail is still saturated, the trim absorbs the loss and
every row holds at every crossing. The plan's gm budget of 4.4 mS per input device (2.2 mS
differential) is no longer held by design, because the input stage was scaled down to raise the
in-band P1dB. Inside the macro the device gives 3.72 to 4.84 mS, with the least at slow_hot_bcs,
and only fast_cold_wcs stays above 4.4 mS. The gm deck reads 1.62 to 1.93 mS differential. A fix
of the headroom would move `vg_in` at every corner through the bias block. The case is listed
here and in `doc/failures.rst` rather than kept as a row.
