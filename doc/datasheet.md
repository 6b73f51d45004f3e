# Gustel datasheet

Gustel is a fully differential Q-enhanced LC bandpass filter for the 2.4 GHz ISM band on IHP
SG13G2. The resonator's coil (3.0 nH, Q of 8) sits outside the core. A negative-conductance
array raises the loaded Q to about 40, so the passband is about 60 MHz wide at 2.44 GHz. Both
the centre and the bandwidth are trimmed by static codes. The filter powers down to leakage and
wakes within 150 ns.

All figures below are schematic figures (transistors with estimated wire loads, no layout
extracted yet) from `signoff run signoff/gustel.toml` on 2026-12-20, except the ring-down
ratios at each corner, which come from `signoff sim signoff/gustel.toml ringdown --corner NAME
--samples 0` on the same circuits. The noise figure is an estimate from an ngspice .noise
analysis. Nothing here comes from the Verilog-A model, which
is not built yet.

![Trimmed response at typical](response_typical.png)

The plot is written by `doc/plots.py` (`make plots`) from its own trim at typical.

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
| Frequency code fc | 15 | 6 | 4 | 29 | 27 |
| Q code qc | 16 | 8 | 33 | 5 | 27 |
| Centre (MHz) | 2441.1 | 2435.6 | 2438.8 | 2438.6 | 2438.4 |
| -3 dB bandwidth (MHz) | 59.5 | 59.6 | 57.4 | 56.7 | 57.2 |
| Gain, input pins to mixer input (dB) | 10.6 | 10.5 | 9.3 | 12.3 | 10.8 |
| Rejection at 200 MHz, worse side (dB) | 16.4 | 16.4 | 16.8 | 16.8 | 16.7 |
| Active power (mW) | 5.21 | 3.94 | 4.56 | 6.05 | 6.80 |
| Noise figure, estimate (dB) | 11.0 | 10.4 | 12.6 | 9.7 | 11.9 |
| Q codes to the first oscillating code | 9 | 9 | 10 | 8 | 9 |
| Bandwidth at qc 0 (MHz) | 168 | 113 | 249 | 95 | 239 |
| Frequency step at the trimmed codes (MHz) | 9.3 | 10.3 | 10.4 | 8.1 | 8.2 |
| Largest bandwidth step next to the trimmed qc (MHz) | 6.7 | 7.5 | 6.0 | 7.8 | 7.1 |
| Wake-up to within 1 dB (ns) | 26.7 | 30.2 | 31.2 | 23.9 | 24.7 |
| Ring-down envelope ratio, 200 ns over 40 ns | 5.3e-10 | 7.1e-9 | 8.9e-10 | 2.0e-7 | 9.1e-9 |

The ring-down ratios are far below the 0.1 limit. At 57 to 60 MHz of bandwidth the envelope
falls by about e^-28 in 160 ns, so the 200 ns envelope of the pulse response lies at the
simulator's numerical floor and the printed ratio measures that floor. The ringdown bench
checks that the 40 ns envelope is at least 100 times the floor.

Power-down supply current at fast_hot is 0.254 uA (every code bit clear) and 0.252 uA (every
bit set). The reference pin rises to vdd in power-down and draws no current from the macro.

Over 8 fixed-seed mismatch samples at typical, each retrimmed, the centre lies between 2440.8
and 2441.9 MHz and the bandwidth between 60.5 and 63.2 MHz.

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
output is within 1 dB of its final amplitude after 24 to 31 ns. The wake-up bench reads each
bias line through a replica and finds at most 1.5% overshoot of tail current (slow_cold, 0.2%
at typical). The bias block's own deck (benches/blocks/gustel_bias.sp, dummy tails with drains
on vdd) settles the lines within 1% in 9 to 14 ns at typical; the settling of the lines inside
the macro is not printed by any bench yet.

## Limits of this revision

- The filter is trimmed at each corner. How far temperature may drift before a retrim is not
  characterised yet. The design plan estimates that the net conductance moves about 17 uS/K
  with the codes held, so a filter trimmed near 60 MHz would oscillate after roughly 30 K of
  cooling. No run has measured this yet.
- In-band compression and intercepts will come from the Verilog-A model, which is not built yet.
- No layout exists yet, so every figure is from the schematic.
