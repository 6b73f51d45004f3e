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

Figures come from the schematic (transistors with estimated wire loads, no layout extracted
yet) in `signoff run signoff/gustel.toml`, run 2026-12-20 on the circuits of this commit. The
ring-down ratios outside the mismatch samples come from `signoff sim signoff/gustel.toml
ringdown --corner NAME --samples 0` on the same circuits. Mismatch figures are over the
fixed-seed samples at typical. Per-corner values are in `doc/datasheet.md`.

| Row | Limit | Typical | Worst case | Status |
|---|---|---|---|---|
| center | 2430 to 2450 MHz | 2441.1 MHz | 2435.6 MHz (slow_cold), 2441.9 MHz (typical, 8 mismatch samples) | met |
| bandwidth | 50 to 70 MHz | 59.5 MHz | 56.7 MHz (fast_cold), 63.2 MHz (typical, 8 mismatch samples) | met |
| ringdown | at most 0.1 | 5.3e-10 | 2.0e-7 (fast_cold), 4.3e-8 (typical, 4 mismatch samples) | met |
| wakeup | at most 150 ns | 26.7 ns | 31.2 ns (slow_hot) | met |
| pd_current | at most 1 uA at fast_hot | | 0.254 uA (fast_hot, qc 0 and fc 0) | met |
| power | at most 9 mW at typical | 5.21 mW | | met |
| gain | at least 0 dB at typical | 10.6 dB | | met |
| rejection | at least 14 dB | 16.4 dB | 16.4 dB (typical) | met |
| model_bw | at most 10% | | | not met: the Verilog-A model is not built yet (pending) |
| noise_figure (stretch) | at most 15 dB at typical | 11.0 dB (estimate from .noise) | | met |
| p1db (stretch) | at least -30 dBm | | | not measured: comes from the model (pending) |

Only the center, bandwidth and ringdown rows run with mismatch, and signoff judges a row with
samples at the typical corner alone. The project configuration adds center_corners,
bandwidth_corners and ringdown_corners, which hold the same limits at every corner.

## Commands

Two commands set up and run everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Trims the filter at the typical corner and prints its response figures (`make CORNER=slow_cold` for another corner) |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what these need and runs `make test`. `make blocks CORNER=...` runs each
block's own self-check deck at one corner.

The project needs the `signoff` tool, ngspice 45, Python 3 with NumPy and pytest, and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` means the
design is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`,
which CI prints.

## Blocks

| Cell | File | What it holds |
|---|---|---|
| gustel | circuits/gustel.spice | Macro top and the estimated wire loads |
| gustel_bias | circuits/gustel_bias.spice | Reference diode, PMOS cascode mirrors, one diode per tail bias line, input gate bias, power-down switches |
| gustel_gm | circuits/gustel_gm.spice | Cascoded NMOS input pair with AC-coupled gates and a mirrored tail |
| gustel_coil | circuits/gustel_coil.spice | Lumped coil model, two 1.5 nH halves, Q of 8 at 2.44 GHz and 27 C, 3800 ppm/K |
| gustel_capbank | circuits/gustel_capbank.spice | Fixed MIM and 5 binary switched MIM bits a side with gated pull-ups |
| gustel_qarray | circuits/gustel_qarray.spice | Base pair, 4 binary groups of unit cells and 2 degenerated fractional cells |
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

`circuits/` blocks, `benches/` signoff benches, block self-check decks and the bench fixture,
`gustel/` measurement, trim and simulation code, `signoff/` configuration and the pending list,
`tests/` unit tests, `doc/` design review, datasheet and design failures.
