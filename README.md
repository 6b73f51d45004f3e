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

## Results

The macro figures come from `signoff run signoff/gustel.toml` in the CI run of 2026-12-21 on a
clean clone of commit 68fa2d8 (`.ci/run`, 47.5 minutes). The macro benches simulate the drawn
Q array's extracted netlist and the schematics of the other five blocks (transistors with
estimated wire loads); the Source column says "extracted array" for them. Mismatch figures are
over the fixed-seed samples at typical. The Q array's own rows come from `signoff run
signoff/gustel_qarray.toml` in the same CI run, on the extracted layout alone. Per-corner
values are in `doc/datasheet.md`.

| Row | Limit | Typical | Worst case | Source | Status |
|---|---|---|---|---|---|
| center, center_corners | 2430 to 2450 MHz | 2436.3 MHz | 2436.3 MHz (typical), 2442.1 MHz (slow_cold), 2435.8 to 2437.1 MHz (8 samples) | extracted array | met |
| bandwidth, bandwidth_corners | 50 to 70 MHz | 60.9 MHz | 56.7 MHz (fast_cold), 63.6 MHz (fast_hot), 56.8 to 63.0 MHz (8 samples) | extracted array | met |
| ringdown, ringdown_corners | at most 0.1 | 2.7e-9 | 3.5e-6 (fast_cold), 7.8e-8 (typical, 4 samples) | extracted array | met |
| wakeup | at most 150 ns | 26.8 ns | 32.7 ns (slow_hot) | extracted array | met |
| pd_current | at most 1 uA at fast_hot | | 0.253 uA (fast_hot, every bit clear) | extracted array | met |
| power | at most 9 mW at typical | 5.21 mW | | extracted array | met |
| gain | at least 0 dB at typical | 10.4 dB | | extracted array | met |
| rejection | at least 14 dB | 16.2 dB | 15.9 dB (fast_hot) | extracted array | met |
| step (Q array) | at most 89 uS at every corner, 8 samples each | | 82.4 uS (slow_cold) | extracted | met |
| step_min (Q array, project row) | at least 15 uS | | 24.8 uS (fast_hot) | extracted | met |
| model_bw | at most 10% | | | model | not met: the Verilog-A model is not built yet (pending) |
| noise_figure (stretch) | at most 15 dB at typical | 11.2 dB (estimate from .noise, 290 K source) | | extracted array | met |
| p1db (stretch) | at least -30 dBm | | | model | not measured: comes from the model (pending) |

The Q array figures are from its own bench in the same CI run, at 5 corners and 8 samples each: steps between
adjacent codes lie between 24.8 and 82.4 uS, and the LSB is 51 to 65 uS. The crossing runs
(doc/crossings.md) and the drift run (doc/drift.md) are outside CI and name their own runs.

CI took 47.5 minutes on this machine's 8 cores, over the specification's 30-minute aim. Most
of it is the macro's 13 trim runs, nine ring-down runs (a trim and three transients at an 8 ps
step each) and five wake-up runs (a trim and one transient each), with the Q array's 45 runs
beside them. Run alone at typical (`signoff sim signoff/gustel.toml BENCH --corner typical
--samples 0`, 2026-12-21, commit 4a2c00e's circuits), a trim took 2.6 minutes, a ring-down 11.5
and a wake-up 8.2. In the CI run the ring-down runs took 16 to 24 minutes each, because the
two configurations run side by side. CI time has not been cut yet.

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
tests/test_netlist.py). signoff/gustel.toml names the result as the array's extracted netlist,
and signoff matches it to the schematic before it simulates it. Runs outside signoff (`make`,
`make crossings`, `make drift`, `make plots`) take the same netlist through `GUSTEL_QARRAY`.

## Commands

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Draws and extracts the Q array, then trims the filter at the typical corner and prints its response figures (`make CORNER=slow_cold` for another corner) |
| `make test` | Runs the unit tests, draws and extracts the Q array, then runs `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what these need and runs `make test`. Other targets, outside CI:

| Target | What it does |
|---|---|
| `make layout` | Draws the Q array into `build/gds/gustel_qarray.gds` (`layout/qarray.py`) |
| `make pex` | Writes the reduced extracted Q array, `build/pex/gustel_qarray.spice` (`signoff extract`, then `gustel/netlist.py`) |
| `make layout-png` | Renders `doc/qarray_layout.png` from that GDS (`layout/render.py`) |
| `make blocks CORNER=...` | Runs each block's own self-check deck at one corner |
| `make crossings` | Block decks and the trim at the crossing corners of `benches/crossings.toml` (doc/crossings.md) |
| `make drift` | Trims at 27 C and 1.20 V, holds the codes over temperature and supply (doc/drift.md) |
| `make plots` | The datasheet's response plot |

The project needs the `signoff` tool, ngspice 45, KLayout with its Python module, Magic and
Netgen (which signoff runs for DRC, LVS and extraction), Python 3 with NumPy and pytest, and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` means the
design is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`,
which CI prints.

## Blocks

| Cell | File | What it holds |
|---|---|---|
| gustel | circuits/gustel.spice | Macro top and the estimated wire loads of the wiring not drawn yet |
| gustel_bias | circuits/gustel_bias.spice | Reference diode, PMOS cascode mirrors, one diode per tail bias line, input gate bias, power-down switches |
| gustel_gm | circuits/gustel_gm.spice | Cascoded NMOS input pair with AC-coupled gates and a mirrored tail |
| gustel_coil | circuits/gustel_coil.spice | Lumped coil model, two 1.5 nH halves, Q of 8 at 2.44 GHz and 27 C, 3800 ppm/K |
| gustel_capbank | circuits/gustel_capbank.spice | Fixed MIM and 5 binary switched MIM bits a side with gated pull-ups |
| gustel_qarray | circuits/gustel_qarray.spice, layout/qarray.py | Base of 5 unit cells, 4 binary groups of unit cells and 2 degenerated fractional cells, drawn as a common-centroid array with a dummy ring |
| gustel_buffer | circuits/gustel_buffer.spice | NMOS source followers with mirrored sinks and power-down headers |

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

## Layout of the repository

`circuits/` blocks, `layout/` the Q array's drawing and render scripts, `benches/` signoff
benches, block self-check decks, the bench fixture and the crossing and drift runs, `gustel/`
measurement, trim and simulation code, `signoff/` configurations and the pending list,
`tests/` unit tests and planted faults (`tests/faults/`), `doc/` design review, datasheet,
crossings, drift, design failures and plots.
