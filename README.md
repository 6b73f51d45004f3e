# Gustel

Gustel is a Q-enhanced LC bandpass filter for the 2.4 GHz ISM band, a hard macro on IHP SG13G2
for duty-cycled receivers. A differential pair drives a parallel resonator whose coil (3.0 nH,
Q of 8) sits outside the drawn core. An array of cross-coupled NMOS pairs cancels about four
fifths of the coil's loss, which raises the loaded Q to about 40 and gives a 60 MHz passband.
A 5-bit bank of switched MIM capacitors trims the centre onto 2.44 GHz and a 6-bit Q code trims
the bandwidth. Source followers drive the mixer input. The macro runs from one 1.2 V supply,
powers down to leakage between receive windows and wakes within 150 ns.

```
          vdd (coil centre tap)
             |
        +----+----+                               gustel_coil (outside the core)
        |  L, R   |
   lp --+         +-- ln
    |                 |
    +-- capbank ------+  <- fc[4:0]
    +-- qarray -------+  <- qc[5:0]
    +-- gm (drains) --+  <- inp, inn
    +-- buffer -------+  -> outp, outn (mixer-input model)
  bias: ibias -> cascode mirrors -> tails of gm, qarray, buffer; pd gates them all
```

A second top, `gustel2`, is a two-pole filter built from the same blocks. Two such resonators
sit on a pair of coils that couple with k = 0.018, which sets a 60 MHz passband at the flattest
Q code and cuts a tone 200 MHz away by about 34 dB instead of the one-pole's 16 dB. The coils'
series loss makes part of their coupling in phase with the tank voltage, which tilts the
passband, so a neutralizer injects into each tank a current set by the other tank's voltage and
a 4-bit code (nc3 the sign, nc[2:0] the size). Both tanks share fc and qc. A follower twin on
tank 1 and the input stage's cascodes, held off, with an rppd for their output conductance on
tank 2 make the tanks load alike.

```
 inp,inn -> gm -> [ tank 1: capbank, qarray, follower twin ] ~~ k ~~ [ tank 2: capbank, qarray, cascode twin ] -> buffer -> outp,outn
                    l1p, l1n (coil 1, outside)        gustel_neut <-> both ways       l2p, l2n (coil 2, outside)
                                             fc[4:0], qc[5:0] to both tanks; nc[3:0] to the neutralizer
```

![Two-pole response at typical beside the one-pole](doc/response2_typical.png)

## Results, one-pole

The macro figures come from `signoff run signoff/gustel.toml` in the CI run of 2026-12-22 on a
clean clone of commit 11dc912 (`.ci/run`, 38.9 minutes with all three configurations), which
ended SIGNOFF OPEN: every row of the specification is met, and the project's held bandwidth and
held oscillation-margin rows are not (Results, held trim, and signoff/pending). Every figure in
this table equals that of the CI run of commit 941d8ea, which ended SIGNOFF PASS before the held
rows came in. The macro
benches simulate the drawn Q array's extracted netlist and the schematics of the other five
blocks (transistors with estimated wire loads); the Source column says "extracted array" for
them. The vgloop deck simulates the bias and input-pair schematics, and the model rows come from
the Verilog-A model fitted at each corner in the same run. Mismatch figures are over the
fixed-seed samples at typical. The Q array's own rows come from `signoff run
signoff/gustel_qarray.toml` in the same CI run, on the array's reduced extracted netlist alone.
The input stage was scaled to 0.75 of its first size in commit e735d5c to raise the in-band
P1dB, so the gain, the noise figure, the power and every trimmed figure differ from runs
before it (doc/failures.rst). The corner figures equal those of the CI run of commit be304f3
except the ring-down ratios. Those read the envelope at 200 ns near the numerical floor, and the
shared bench fixture now lists its elements in another order, which also gives the mismatch
samples new draws. Per-corner values are in `doc/datasheet.md`.

| Row | Limit | Typical | Worst case | Source | Status |
|---|---|---|---|---|---|
| center, center_corners | 2430 to 2450 MHz | 2438.5 MHz | 2444.2 MHz (slow_cold), 2438.4 to 2439.6 MHz (8 samples) | extracted array | met |
| bandwidth, bandwidth_corners | 50 to 70 MHz | 59.8 MHz | 57.4 MHz (slow_hot), 63.8 MHz (fast_cold), 58.6 to 63.6 MHz (8 samples) | extracted array | met |
| ringdown, ringdown_corners | at most 0.1 | 1.9e-9 | 1.3e-7 (slow_hot), 5.8e-8 (typical, 4 samples) | extracted array | met |
| wakeup | at most 150 ns | 26.8 ns | 34.2 ns (slow_cold) | extracted array | met |
| pd_current | at most 1 uA at fast_hot | | 0.239 uA (fast_hot, every bit clear) | extracted array | met |
| power | at most 9 mW at typical | 4.94 mW | | extracted array | met |
| gain | at least 0 dB at typical | 8.2 dB | | extracted array | met |
| rejection | at least 14 dB | 16.4 dB | 15.8 dB (fast_cold) | extracted array | met |
| vg_loop_pm | at least 45 degrees, settled and at wake-up | 91.3 and 82.5 degrees | 63.5 degrees (slow_cold, wake-up) | schematic | met |
| model_bw | at most 10% | 0.14% | 0.19% (fast_hot) | model against extracted array | met |
| step (Q array) | at most 89 uS at every corner, 8 samples each | | 80.3 uS (slow_cold, sample 1) | extracted | met |
| step_min (Q array, project row) | at least 15 uS | | 24.8 uS (fast_hot, sample 2) | extracted | met |
| noise_figure (stretch) | at most 15 dB at typical | 13.1 dB (estimate from .noise, 290 K source) | | extracted array | met |
| p1db (stretch) | at least -30 dBm | -28.4 dBm | -28.6 dBm (slow_hot), best -27.5 dBm (fast_cold) | model | met at every corner |

The planted faults were caught in the same run: buffer_header_ungated by pd_current (4.70 uA at
fast_hot), qarray_bits_swapped by model_bw (47.3% at typical and 41.2% at slow_cold), and
qarray_tail_open by the Q array's LVS. The Q array figures are from its own bench in the same CI
run, at 5 corners and 8 samples each: steps between adjacent codes lie between 24.8 and 80.3 uS,
and the LSB is 51 to 65 uS, the same as in the CI runs of commits 2b10ed0 and be304f3. The
crossing runs (doc/crossings.md), the drift run (doc/drift.md) and the model's transistor check
(`make model-check`, doc/datasheet.md) are outside CI and name their own runs.

## Results, two-pole

The two-pole figures come from `signoff run signoff/gustel2.toml` in the same CI run of commit
11dc912, which ended SIGNOFF OPEN on the held rows alone; every row of this table is met. The
ring-down ratios differ from those of the CI run of commit 941d8ea, because the ring-down's runs
now end at 203 ns instead of 212 ns and the envelope at 200 ns lies near the numerical floor;
every other figure is the same. Its rows are the project's own (signoff/gustel2.limits.toml),
taken from the two-pole plan, because the specification sets no two-pole figures. Both tanks
simulate the drawn Q array's extracted netlist, the other blocks are schematics with estimated
wire loads, and the vgloop deck is the one-pole's, because gustel2 hangs the same load on vg_in
(tests/test_tops.py). Per-corner values are in `doc/datasheet.md`.

| Row | Limit | Typical | Worst case | Source | Status |
|---|---|---|---|---|---|
| center, center_corners | 2430 to 2450 MHz | 2445.1 MHz | 2435.8 MHz (slow_hot), 2435.1 to 2445.2 MHz (8 samples) | extracted arrays | met |
| bandwidth, bandwidth_corners | 50 to 70 MHz | 60.8 MHz | 59.2 MHz (slow_hot), 59.7 to 60.8 MHz (8 samples) | extracted arrays | met |
| ripple, ripple_corners | at most 1 dB over the centre +-20 MHz | 0.59 dB | 0.61 dB (slow_hot), 0.44 to 0.57 dB (8 samples) | extracted arrays | met |
| rejection | at least 30 dB at 200 MHz | 33.8 dB | 33.8 dB (typical) | extracted arrays | met |
| osc_margin | at least 3 Q codes | 6 | 4 (fast_cold) | extracted arrays | met |
| ringdown | at most 0.1, pulse into tank 1 | 2.3e-8 | 4.1e-6 (slow_cold) | extracted arrays | met |
| wakeup | at most 150 ns | 29.2 ns | 34.1 ns (slow_hot) | extracted arrays | met |
| vg_loop_pm | at least 45 degrees, settled and at wake-up | 91.3 and 82.5 degrees | 63.5 degrees (slow_cold, wake-up) | schematic | met |
| pd_current | at most 1 uA at fast_hot | | 0.451 uA (fast_hot, every bit clear) | extracted arrays | met |
| power | at most 12 mW at typical | 9.19 mW | | extracted arrays | met |
| gain | at least 0 dB at typical | 6.4 dB | | extracted arrays | met |

The trimmed codes at typical are fc 13, qc 19 and nc 3 (+43 uS of neutralizing
conductance), and every corner trims within two or three passes without a cycle. The noise
figure estimate is 15.1 dB at typical (no row; the two-pole's tanks run at about half the
one-pole's net conductance). The planted fault gustel2_coil2_swapped was caught by
ripple_corners: with the neutralizer's tank-2 to tank-1 direction reversed the trims ended at
0.96 to 1.28 dB, over the limit at typical, slow_hot and fast_hot, with 65 to 74 MHz of
bandwidth. The neutralizer's own figures and the match of the two tanks are in the datasheet.

## Results, held trim

A receiver trims once at 1.20 V and 27 C and holds its codes. The held bench
(`benches/held.py`, one per macro configuration) trims each corner's process and passives at
1.20 V and 27 C, holds the codes and evaluates the response at the corner's own supply and
temperature. Its rows are the project's own (signoff/gustel_held.limits.toml,
signoff/gustel2_held.limits.toml). The figures come from the held bench in the CI run of
commit 11dc912 (2026-12-22), on the extracted arrays and the schematics of the other blocks,
and the clean-clone runs of commits d81cc93 and ab3fe5f printed the same. The
codes to oscillation are negative where the held code oscillates itself. Per-corner values are
in `doc/datasheet.md`, "Held trim".

| Top | Row | Limit | Typical | Worst case | Status |
|---|---|---|---|---|---|
| gustel | held_center | 2430 to 2450 MHz | 2438.5 MHz | 2436.3 MHz (slow_hot), 2444.2 MHz (fast_cold) | met |
| gustel | held_bandwidth | 50 to 70 MHz | 59.8 MHz | 4.2 MHz (slow_cold), 159.1 MHz (slow_hot) | not met, pending |
| gustel | held_osc_margin | at least 2 Q codes | 9 | -3 (fast_cold), 1 (slow_cold) | not met, pending |
| gustel2 | held_center | 2430 to 2450 MHz | 2445.1 MHz | 2431.6 MHz (slow_hot) | met |
| gustel2 | held_bandwidth | 50 to 70 MHz | 60.8 MHz | 98.1 MHz (slow_hot), 88.7 MHz (fast_hot) | not met, pending |
| gustel2 | held_ripple | at most 2 dB | 0.59 dB | 1.90 dB (slow_cold) | met |
| gustel2 | held_osc_margin | at least 2 Q codes | 6 | -7 (fast_cold), -4 (slow_cold) | not met, pending |

The held bandwidth and oscillation margin miss at the far corners because the Q array's line
current is fixed while the coil's loss rises 3800 ppm/K. Three attempts to shape the line are
recorded in doc/failures.rst with their held figures at all five corners on both tops. The best
one-pole figures were 47.4 to 90.0 MHz with at least 7 codes to oscillation (attempt 1), and
attempts 1 and 2 met the two-pole's held bandwidth at every corner. None landed, because
attempt 1 broke the Q array's locked step row and its generator missed the wake-up and
power-down budgets, attempt 2's generator followed the process, and attempt 3's PTAT line
corrected only about a third of the drift. The rows stay in signoff/pending with these figures. The unit tail's margin at the
held codes is 231.0 mV at typical and 83.7 mV at its least (slow_hot, two-pole; 83.8 mV
one-pole).

## Sign-off time

CI runs the three configurations side by side: the Q array's on one core and each macro's on
half of the rest (Makefile). The clean-clone run of commit 11dc912 (2026-12-22) took 38.9
minutes on this machine's 8 cores and 247.6 CPU-minutes of user time (3.2 of system time) in
all, against the specification's 30-minute aim and a budget of about 200 CPU-minutes. The budget
is not held. A clean-clone run of commit 217df9a, which changed only the docs and
signoff/pending after 11dc912, printed the same figures and took 48.8 minutes and 307.3
CPU-minutes (3.7 of system time) on the same machine. The run of commit ab3fe5f, the same
benches without the kept trims below, took 37.4 minutes and 235.5 CPU-minutes (3.0 of system
time), and the run of commit 941d8ea, before the held benches and the restored ring-down floor,
took 34.9 minutes and 203.5 CPU-minutes. The kept trims spare 24 trims a CI run (every ring-down
and wake-up run of 11dc912 took its codes from the trim bench), whose own runs took 0.6 to 1.3
minutes on the one-pole and 2.0 to 5.5 on the two-pole in the same CI run, yet 11dc912's total
came out higher than ab3fe5f's. CPU time on this machine varies by more than that saving: the
two-pole's ring-down at typical took 12.8 CPU-minutes alone with its trim and 13.7 without it,
and the one-pole's 4.4 and 5.9 (`signoff sim`, one after the other, 2026-12-22). It also grows
with the load: four two-pole ring-downs side by side (12 ngspice processes on 8 cores) took 15.7
CPU-minutes a run. At 250.8 CPU-minutes a 2-core machine would need about 125 minutes, and at
311 about 155, over CI's 120 either way, less by the part of that time that the load of 8 busy
cores adds. Two clean-clone runs of commit d81cc93 on the same day took 87.7 minutes and 437 and
500 CPU-minutes, with every bench two to three times slower than in the runs above, and failed
on the two-pole's ring-down time-out (doc/failures.rst). The wake-up run stops at 215 ns on both
tops. The ring-down's floor run once stopped at 62 ns to save time, which narrowed its check,
and it runs over the whole 40 to 200 ns window again (doc/failures.rst, "Ring-down floor run").
Earlier runs are in the history of this file.

The table gives each bench's runs per CI and the wall time of one run inside the CI run of
11dc912, with every core loaded, read from the run folders (first to last file written). The
two-pole's runs are slower than the one-pole's because its netlist holds about twice the
devices. The ring-down and wake-up runs took their codes from the trim bench in that run.

| Bench | Configuration | Runs per CI | Minutes a run in CI |
|---|---|---|---|
| trim | gustel | 13: 5 corners, 8 samples at typical | 0.6 to 1.3 |
| ringdown | gustel | 9: 5 corners, 4 samples at typical | 3.6 to 3.9, three processes |
| wakeup | gustel | 5 corners | 5.2 to 5.9 |
| powerdown | gustel | 2: fast_hot, and again under buffer_header_ungated | 0.1 |
| vgloop | gustel | 5 corners | under 0.1 |
| model | gustel | 10: 5 corners, and again under qarray_bits_swapped | 1.9 to 2.5, and 1.1 to 1.4 under the fault, two processes |
| held | gustel | 5 corners | 0.6 to 0.9 |
| trim | gustel2 | 18: 5 corners, 8 samples at typical, 5 corners under gustel2_coil2_swapped | 2.0 to 5.5, and 1.8 to 4.3 under the fault |
| ringdown | gustel2 | 5 corners | 5.4 to 10.7, three processes |
| wakeup | gustel2 | 5 corners | 6.1 to 7.3 |
| powerdown | gustel2 | fast_hot | 0.3 |
| vgloop | gustel2 | 5 corners | under 0.1 |
| held | gustel2 | 5 corners | 1.3 to 2.0 |
| qarray | gustel_qarray | 40: 8 samples at each of 5 corners | 0.1 to 1.6 |

The trim is the start of every trim, ring-down, wake-up, held and model run. The trim bench
keeps its codes and figures in the signoff run's own folder (`spec/trims`, which signoff empties
at the start of every run), under a digest of the deck without its comment lines, the supply,
the temperature and the search's code, and a ring-down or wake-up run of the same signoff run on
the same deck takes them from there instead of trimming again (gustel/macro.py,
tests/test_kept_trim.py). Where the trim bench has not finished yet, the run trims for itself,
and runs outside signoff keep nothing. The one-pole's ring-down at typical read the same figures
either way (`signoff sim`, 2026-12-22). In the CI runs of 11dc912 and 217df9a the trims were kept
in `build/trims` instead, which outlived a run; a clean clone starts without that folder, so
those runs took every kept trim from their own trim bench. The clean-clone run of commit
d95502d, with the trims kept in the run's folder, took 47.9 minutes and 312.6 CPU-minutes (3.5
of system time), took every ring-down's and wake-up's codes from its own trim bench, and printed
the same figures as the run of 11dc912. The trim keeps one ngspice in
pipe mode for the whole bench run, so the kit and the netlist load once, and it runs the lp-ln
sign test only where the search reads it, which is 11 of 43 analyses at typical (signoff sim, 2026-12-21). The macro's
operating points failed direct Newton at every trim point we looked at and ended in dynamic gmin
stepping, so the points now start there (`noopiter`). Seeding the operating points from the run's first solution did
not pay, because the bank's and the Q array's nodes follow the code bits (doc/failures.rst).
The ring-down's pulse and quiet transients keep the 8 ps trapezoidal step that tests/test_rlc.py
holds, and the floor run repeats the quiet one at 10 ps. The three run to 203 ns, each in its own
ngspice process, so one ring-down takes the wall time of one transient: the two-pole's at
slow_hot took 7.2 minutes and 12.8 CPU-minutes with `signoff sim` (2026-12-22, with another
ring-down beside it for its first three minutes), its run at typical 5.4 minutes alone, and the
one-pole's at typical 1.9 minutes alone, each with its trim. The wake-up's single 215 ns transient at 8 ps cannot be split.

The two-pole's trim (gustel/trim2.py) works the same way over three codes. At typical in the CI
run of 941d8ea it took 34 responses and 13 sign tests, each sign test an AC analysis of tank 1's
impedance, and the trim bench about 1.7 minutes.

## Q array layout

The Q array is the one drawn block. `layout/qarray.py` places 22 unit slots in two rows as a
common-centroid array inside a ring of 30 dummy units whose every terminal sits on vss. Bits 5,
4 and 3 are centred exactly, the base's odd unit lies 0.1 row pitch off centre and bit 2 half a
row pitch off, and the half and quarter cells sit in the middle. Each unit's cross-coupled pair
is drawn mirrored onto two tracks, and the two rows swap which track goes to lp, so both tank
nodes see the same wiring. The enable logic sits to the left. The floorplan grid heads the script.

![Q array layout](doc/qarray_layout.png)

`signoff run signoff/gustel_qarray.toml` (CI, 2026-12-20, extracted) finds no DRC error and an
LVS match of 181 devices and 12 ports, on 3586 um2. Extraction gives 51 fF of wiring a side on
lp and ln (28 fF of it between them) and 51 fF on bn_q.

The macro benches simulate the extracted array. Magic's netlist of it holds 561 transistors,
300 of them dummies with all four terminals on vss and the rest split finger by finger, and
that made a macro transient twice as slow as on the schematic. `make pex` takes the netlist that
`signoff extract` writes, drops the transistors whose terminals are all one net, merges
parallel fingers into `m` and keeps every capacitor (gustel/netlist.py, tested in
tests/test_netlist.py). Both configurations name the result as the array's extracted netlist,
and signoff matches it to the schematic and checks its capacitance against Magic's before it
simulates it. DRC and LVS still run on the drawn GDS. The Q array's layout fault deletes the
clean netlist in its copy, so no check there can pass on it. Runs outside signoff (`make`,
`make crossings`, `make drift`, `make plots`) take the same netlist through `GUSTEL_QARRAY`.

## Commands

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Compiles the Verilog-A model, draws and extracts the Q array, then trims both tops at the typical corner and prints their response figures (`make CORNER=slow_cold` for another corner) |
| `make test` | Compiles the model, runs the unit tests, draws and extracts the Q array, then runs `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what these need and runs `make test`. Other targets, outside CI:

| Target | What it does |
|---|---|
| `make layout` | Draws the Q array into `build/gds/gustel_qarray.gds` (`layout/qarray.py`) when the script is newer than the GDS |
| `make pex` | Writes the reduced extracted Q array, `build/pex/gustel_qarray.spice` (`signoff extract`, then `gustel/netlist.py`), when the GDS, the array's schematic, its configuration or the reduction script is newer |
| `make layout-png` | Renders `doc/qarray_layout.png` from that GDS (`layout/render.py`) |
| `make blocks CORNER=...` | Runs each block's own self-check deck at one corner |
| `make crossings` | Block decks and the trim at the crossing corners of `benches/crossings.toml` (doc/crossings.md) |
| `make drift` | For each top and process: trims at 27 C and 1.20 V, holds the codes over temperature and supply, and wakes the held trim at -20 C with a kick that must ring down (doc/drift.md) |
| `make model` | Compiles `model/gustel.va` with OpenVAF into `build/gustel.osdi` |
| `make model-check` | Fits the model at typical and runs the macro's transistors at the model's P1dB, 200 MHz desensitisation and 40 MHz two-tone levels, then prints the compression, desensitisation drop and IIP3 of both (`benches/model_check.py`, 4.9 minutes with two ngspice processes on 2026-12-21) |
| `make tank-match` | Trims the two-pole, then uncouples its coils and prints each tank's centre and net conductance with the neutralizer off (`benches/tank_match.py`) |
| `make plots` | The datasheet's plots: response, the two-pole response beside the one-pole, wake-up envelope, drift (from the one-pole results of `make drift` in `build/drift/gustel`) and the model's compression and intermodulation |

The project needs the `signoff` tool, ngspice 45, OpenVAF, KLayout with its Python module, Magic and
Netgen (which signoff runs for DRC, LVS and extraction), Python 3 with NumPy and pytest, and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` means the
design is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`,
which CI prints.

## Blocks

| Cell | File | What it holds |
|---|---|---|
| gustel | circuits/gustel.spice | Macro top and the estimated wire loads of the wiring not drawn yet |
| gustel_bias | circuits/gustel_bias.spice | Reference diode, PMOS cascode mirrors, one diode per tail bias line, input gate bias with its compensated vg_in driver (follower source on the vg_sense pin), power-down switches |
| gustel_gm | circuits/gustel_gm.spice | Cascoded NMOS input pair with AC-coupled gates and a mirrored tail |
| gustel_coil | circuits/gustel_coil.spice | Lumped coil model, two 1.5 nH halves, Q of 8 at 2.44 GHz and 27 C, 3800 ppm/K |
| gustel_capbank | circuits/gustel_capbank.spice | Fixed MIM and 5 binary switched MIM bits a side with gated pull-ups |
| gustel_qarray | circuits/gustel_qarray.spice, layout/qarray.py | Base of 5 unit cells, 4 binary groups of unit cells and 2 degenerated fractional cells, drawn as a common-centroid array with a dummy ring |
| gustel_buffer | circuits/gustel_buffer.spice | NMOS source followers with mirrored sinks and power-down headers |
| gustel2 | circuits/gustel2.spice | Two-pole top: input stage on tank 1, followers on tank 2, a bank and a Q array on each, the neutralizer, the balancing loads and the estimated wire loads |
| gustel_coil2 | circuits/gustel_coil2.spice | Two gustel_coil windings with coupling k (0.018) between corresponding halves |
| gustel_neut | circuits/gustel_neut.spice | Degenerated differential pairs in both directions between the tanks, direct and crossed pairs for the two signs, binary units for nc[2:0], power-down gating |
| gustel (model) | model/gustel.va | Verilog-A model of the core with the macro's ports: tanh input transconductor and Q array, per-code capacitance and loss, power-down time constant, buffer pole. Fitted at each corner by the model bench |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | RF input, AC-coupled, from a 100 ohm differential source |
| outp, outn | output | To the mixer input (200 fF a side and 2 kohm across), about 0.55 V DC |
| lp, ln | inout | Resonator nodes, tied to the coil outside the core |
| fc[4:0] | input | Frequency code, 31 is the most capacitance |
| qc[5:0] | input | Q code, 63 is the most negative conductance |
| pd | input | Power-down, high is off |
| ibias | input | 20 uA reference sourced into the pin; opened in power-down |

`gustel2` has the same ports with lp and ln replaced by l1p, l1n (coil 1) and l2p, l2n (coil 2), and
nc[3:0] added: nc3 sets the neutralizer's sign and nc[2:0] its size in steps of about 14 uS.

## Layout of the repository

`circuits/` blocks, `model/` the Verilog-A model and its fit, `layout/` the Q array's drawing
and render scripts, `benches/` signoff benches, block self-check decks, the bench fixture and the
crossing, drift and model-check runs, `gustel/` measurement, records, trim and simulation code, `signoff/` configurations and the pending list,
`tests/` unit tests and planted faults (`tests/faults/`), `doc/` design review, datasheet,
crossings, drift, design failures and plots.
