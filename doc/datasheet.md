# Gustel datasheet

Gustel is a fully differential Q-enhanced LC bandpass filter for the 2.4 GHz ISM band on IHP
SG13G2. The resonator's coil (3.0 nH, Q of 8) sits outside the core. A negative-conductance
array raises the loaded Q to about 40, so the passband is about 60 MHz wide at 2.44 GHz. Both
the centre and the bandwidth are trimmed by static codes. The filter powers down to leakage and
wakes within 150 ns.

All figures below come from the CI run of `signoff run signoff/gustel.toml` on 2026-12-21, on a
clean clone of commit 68fa2d8. The macro benches simulate the drawn Q array's extracted netlist
(Magic's extraction with shorted dummies dropped and fingers merged, `make pex`) and the
schematics of the other five blocks (transistors with estimated wire loads). The noise figure
is an estimate from an ngspice .noise analysis, with the source held at 290 K. Nothing here
comes from the Verilog-A model, which is not built yet.

![Trimmed response at typical](response_typical.png)

The plot is written by `doc/plots.py` (`make plots`) from its own trim at typical, with the
extracted Q array. It was drawn on 2026-12-21 on the circuits of commit 4a2c00e with
`GUSTEL_QARRAY=build/pex/gustel_qarray.spice python3 doc/plots.py typical`, the command that
`make plots` runs.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Reference current into ibias | 20 uA, pin at about 0.5 V |
| Source | 100 ohm differential, AC-coupled inside |
| Load | mixer input, 200 fF a side and 2 kohm across |

## Trimmed figures at each corner

Each corner trims its own codes. Corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V,
-20 C), slow_hot (ss, 1.08 V, 85 C), fast_cold (ff, 1.32 V, -20 C) and fast_hot (ff, 1.32 V,
85 C), with the kit's worst-case resistors and capacitors at the slow corners and best-case at
the fast ones.

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Frequency code fc | 15 | 6 | 5 | 27 | 25 |
| Q code qc | 16 | 8 | 33 | 5 | 26 |
| Centre (MHz) | 2436.3 | 2442.1 | 2436.6 | 2437.9 | 2440.5 |
| -3 dB bandwidth (MHz) | 60.9 | 58.8 | 58.6 | 56.7 | 63.6 |
| Gain, input pins to mixer input (dB) | 10.4 | 10.7 | 9.2 | 12.3 | 9.9 |
| Rejection at 200 MHz, worse side (dB) | 16.2 | 16.5 | 16.6 | 16.8 | 15.9 |
| Active power (mW) | 5.21 | 3.94 | 4.56 | 6.05 | 6.74 |
| Noise figure, estimate, 290 K source (dB) | 11.2 | 9.8 | 13.5 | 9.2 | 12.8 |
| Q codes to the first oscillating code | 9 | 9 | 10 | 8 | 10 |
| Bandwidth at qc 0 (MHz) | 169 | 112 | 251 | 96 | 240 |
| Frequency step at the trimmed codes (MHz) | 10.3 | 11.4 | 11.6 | 9.0 | 9.1 |
| Largest bandwidth step next to the trimmed qc (MHz) | 7.0 | 6.8 | 6.2 | 8.1 | 7.4 |
| Wake-up to within 1 dB (ns) | 26.8 | 31.8 | 32.7 | 23.9 | 24.1 |
| Ring-down envelope ratio, 200 ns over 40 ns | 2.7e-09 | 2.0e-07 | 2.7e-08 | 3.5e-06 | 1.1e-08 |

The ring-down ratios are far below the 0.1 limit. At 57 to 64 MHz of bandwidth the envelope
falls by e^-28 to e^-32 in 160 ns, so the 200 ns envelope of the pulse response lies at the
simulator's numerical floor and the printed ratio measures that floor. The ringdown bench
checks that the 40 ns envelope is at least 100 times the floor.

Power-down supply current at fast_hot is 0.253 uA (every code bit clear) and 0.251 uA (every
bit set). The reference pin rises to vdd in power-down, and 23 nA of the bench's 20 uA mirror
still flows into it.

Over 8 fixed-seed mismatch samples at typical, each retrimmed, the centre lies between 2435.8
and 2437.1 MHz and the bandwidth between 56.8 and 63.0 MHz. The ring-down ratio over 4 samples
is at most 7.8e-08.

## Trimming

The receiver's controller trims in two steps and repeats them until neither code moves, at
most four times. It first picks the frequency code whose passband centre lies nearest
2.44 GHz with qc at 0. It then raises qc from 0 and keeps the code whose bandwidth lies nearest
60 MHz. An AC measurement cannot tell a narrow stable passband from an oscillating one, so the
bench trim reads the sign of the net conductance from the real part of the lp-ln impedance and
never keeps an unstable code. A receiver trimming on silicon must likewise stop raising qc at
the first code that rings on its own.

The trimmed codes sit 8 to 10 Q codes below the first code that oscillates at every corner.

## Power-down and wake-up

With pd high every tail, bias line and the reference pin are off, and every vdd-to-vss path has
two off devices in series. After pd falls, the input-pair gates are bypassed to their bias for
about 25 ns (an RC of 100 kohm and 0.3 pF in gustel_gm), and a -45 dBm centre tone at the
output is within 1 dB of its final amplitude after 23.9 to 32.7 ns. The wake-up bench reads each
bias line through a replica and finds at most 1.5% overshoot of tail current (slow_cold, 0.2%
at typical). The bias block's own deck (benches/blocks/gustel_bias.sp, dummy tails with drains
on vdd) settles the lines within 1% in 9 to 14 ns at typical; the settling of the lines inside
the macro is not printed by any bench yet.

## Drift with the codes held

A trim holds only near its own temperature and supply, because the coil's loss rises with
temperature and the Q array's current does not follow it. With the codes held, the bandwidth
moves about 1.5 MHz/K and -0.095 MHz/mV while the centre stays within 2 MHz. The receiver must
follow these rules (from `make drift` on 2026-12-21, schematic blocks with the extracted Q
array, doc/drift.md):

| Rule | Figure |
|---|---|
| A trim near 60 MHz stays within 50 to 70 MHz | 5 to 8 K either way, about 90 mV of supply drop and over 90 mV of rise |
| Retrim qc after | 5 K or 80 mV of change since the last trim |
| Held codes oscillate after wake-up | about 40 K of cooling below the trim temperature (onset -11.7 to -13.8 C after a trim at 27 C) |
| Q codes from the trimmed code to oscillation at the trim point | 9, one code used up every 4.7 K of cooling |
| Frequency code | needs no retrim for drift |

## Limits of this revision

- The Q array is the one drawn block; the other five blocks have no layout yet and are simulated
  from their schematics with estimated wire loads.
- The filter does not track temperature. A held trim oscillates after about 40 K of cooling, so
  the receiver must retrim as above.
- The input pair's tail keeps less than the plan's 50 mV of headroom at slow_hot (38 mV, schematic
  array, 2026-12-20) and at the slow_hot_bcs crossing (15 mV, extracted array, 2026-12-21). Every row still holds (doc/crossings.md).
- In-band compression and intercepts will come from the Verilog-A model, which is not built yet.
