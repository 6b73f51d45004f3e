# Gustel datasheet

Gustel is a fully differential Q-enhanced LC bandpass filter for the 2.4 GHz ISM band on IHP
SG13G2. A differential pair drives a parallel resonator whose coil (3.0 nH, Q of 8) sits outside
the core. An array of cross-coupled NMOS pairs cancels about four fifths of the coil's loss,
which raises the loaded Q to about 40, so the passband is about 60 MHz wide at 2.44 GHz. A
5-bit capacitor bank sets the centre and a 6-bit Q code the bandwidth, both static pins. Source
followers drive the mixer input. The filter powers down to leakage between receive windows and
wakes within 150 ns.

Each figure below names its run and says where it comes from: "extracted array" means the drawn
Q array's extracted netlist (`make pex`) with the other five blocks as schematics with estimated
wire loads, and "model" means the Verilog-A model fitted at that corner. The noise figure is an
estimate from an ngspice .noise analysis with the source at 290 K, because ngspice devices are
silent in transient.

![Trimmed response at typical](response_typical.png)

The response plot is drawn by `doc/plots.py` (`make plots`) from its own trim at typical with
the extracted array (2026-12-21, the circuits of commit e735d5c).

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | One supply for the whole macro |
| inp, inn | input | AC-coupled inside | RF input from a 100 ohm differential source |
| outp, outn | output | about 0.55 V DC | To the mixer input, 200 fF a side and 2 kohm across |
| lp, ln | inout | vdd DC | Resonator nodes, tied to the coil outside the core |
| fc[4:0] | input | CMOS | Frequency code, 31 is the most capacitance |
| qc[5:0] | input | CMOS | Q code, 63 is the most negative conductance |
| pd | input | CMOS | Power-down, high is off |
| ibias | input | about 0.5 V | 20 uA reference sourced into the pin, opened in power-down |

The coil is a centre-tapped 1.5 nH + 1.5 nH winding with its tap on vdd and 2.87 ohm of series
loss a side at 27 C (Q of 8 at 2.44 GHz, TopMetal2 at 3800 ppm/K), as `circuits/gustel_coil.spice`
models it.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Reference current into ibias | 20 uA, pin at about 0.5 V |
| Source | 100 ohm differential |
| Load | mixer input, 200 fF a side and 2 kohm across |

## Trimmed figures at each corner

Each corner trims its own codes. Corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V,
-20 C), slow_hot (ss, 1.08 V, 85 C), fast_cold (ff, 1.32 V, -20 C) and fast_hot (ff, 1.32 V,
85 C), with the kit's worst-case resistors and capacitors at the slow corners and best-case at
the fast ones. The table comes from the CI run of `signoff run signoff/gustel.toml` on a clean
clone of commit 941d8ea (2026-12-21, extracted array), after the input stage was scaled down for
the in-band P1dB (doc/failures.rst). Every figure but the ring-down ratio equals that of the CI
run of commit be304f3, and every figure equals that of the CI run of commit 11dc912
(2026-12-22).

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Frequency code fc | 15 | 6 | 5 | 27 | 25 |
| Q code qc | 16 | 8 | 33 | 4 | 26 |
| Centre (MHz) | 2438.5 | 2444.2 | 2438.7 | 2440.6 | 2442.8 |
| -3 dB bandwidth (MHz) | 59.8 | 58.0 | 57.4 | 63.8 | 62.2 |
| Gain, input pins to mixer input (dB) | 8.2 | 8.4 | 6.9 | 9.0 | 7.7 |
| Rejection at 200 MHz, worse side (dB) | 16.4 | 16.7 | 16.8 | 15.8 | 16.0 |
| Active power (mW) | 4.94 | 3.72 | 4.35 | 5.67 | 6.42 |
| Noise figure, estimate, 290 K source (dB) | 13.1 | 11.7 | 15.6 | 10.9 | 14.8 |
| Q codes to the first oscillating code | 9 | 9 | 10 | 9 | 10 |
| Bandwidth at qc 0 (MHz) | 168 | 111 | 250 | 95 | 238 |
| Frequency step at the trimmed codes (MHz) | 10.3 | 11.5 | 11.6 | 9.0 | 9.2 |
| Largest bandwidth step next to the trimmed qc (MHz) | 7.0 | 6.9 | 6.2 | 8.0 | 7.4 |
| Wake-up to within 1 dB (ns) | 26.8 | 34.2 | 33.5 | 23.1 | 24.2 |
| Ring-down envelope ratio, 200 ns over 40 ns | 1.9e-09 | 2.8e-09 | 1.3e-07 | 2.0e-09 | 2.1e-09 |

The noise figure row holds at typical alone. The estimate at slow_hot lies above 15 dB, because
the input pair's gm is lowest there.

The ring-down ratios are far below the 0.1 limit. At 57 to 64 MHz of bandwidth the envelope
falls by e^-28 to e^-32 in 160 ns, so the 200 ns envelope of the pulse response lies at the
simulator's numerical floor and the printed ratio measures that floor, which is why it moved
between CI runs whose netlists list the same elements in another order. The ringdown bench
checks that the 40 ns envelope is at least 100 times the floor, which it takes from a quiet run
at a finer step between 40 and 60 ns.

Power-down supply current at fast_hot is 0.239 uA (every code bit clear) and 0.237 uA (every
bit set). The reference pin rises to vdd in power-down, and 23 nA of the bench's 20 uA mirror
still flows into it.

Over 8 fixed-seed mismatch samples at typical, each retrimmed, the centre lies between 2438.4
and 2439.6 MHz and the bandwidth between 58.6 and 63.6 MHz. The ring-down ratio over 4 samples
is at most 5.8e-08.

## Trimming

The receiver's controller trims in two steps and repeats them until neither code moves, at
most four times. It first picks the frequency code whose passband centre lies nearest
2.44 GHz with qc at 0. It then raises qc from 0 and keeps the code whose bandwidth lies nearest
60 MHz. An AC measurement cannot tell a narrow stable passband from an oscillating one, so the
bench trim reads the sign of the net conductance from the real part of the lp-ln impedance and
never keeps an unstable code. A receiver trimming on silicon must likewise stop raising qc at
the first code that rings on its own.

The trimmed codes sit 9 to 10 Q codes below the first code that oscillates at every corner.

## Power-down and wake-up

With pd high every tail, bias line and the reference pin are off, and every vdd-to-vss path has
two off devices in series. After pd falls, the input-pair gates are bypassed to their bias for
about 25 ns (an RC of 100 kohm and 0.3 pF in gustel_gm), and a -45 dBm centre tone at the
output is within 1 dB of its final amplitude after 23.1 to 34.2 ns in the CI run above. The
wake-up bench reads each bias line through a replica and finds at most 0.8% overshoot of tail
current (slow_cold, 0.01% at typical).

![Wake-up envelope at typical](wakeup_typical.png)

The wake-up plot is drawn by `doc/plots.py` from a run of the wake-up bench at typical
(2026-12-21, the circuits of commit e735d5c, extracted array).

## The vg_in driver loop

The input pair's gate bias (vg_in) is driven by a flipped voltage follower in the bias block, a
two-transistor loop that drives about 2.2 pF of gates through 5 kohm resistors. For about 25 ns
after wake-up the resistors are bypassed and a boost pull-up joins, which puts the gate
capacitance right on the loop's output. A 40 kohm and 0.2 pF series network from the follower's
drain to vdd keeps the loop's phase margin in both states. The vgloop deck breaks the loop
between vg_sense and vg_in with Tian's probe. Phase margins are from the CI run above and gain
margins from `signoff sim signoff/gustel.toml vgloop --corner NAME --samples 0` on the circuits
of commit e735d5c (2026-12-21, schematic blocks):

| State | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Settled, phase margin (degrees) | 91.3 | 96.7 | 88.8 | 100.0 | 99.3 |
| Settled, gain margin (dB) | 29.9 | 27.3 | 29.4 | 25.9 | 24.6 |
| Wake-up, phase margin (degrees) | 82.5 | 63.5 | 66.9 | 92.0 | 93.2 |
| Wake-up, gain margin (dB) | 40.2 | 46.3 | 44.9 | 36.2 | 35.4 |

The wake-up state is taken at its DC operating point with the bypass and boost forced on. The
boost's large current in the first nanoseconds is not an AC state, so the wake-up transient
covers it.

## Held trim

A receiver trims once at 1.20 V and 27 C and holds its codes. The held bench (`benches/held.py`,
in both macro configurations) trims at each corner's own process and passives at 1.20 V and
27 C, holds fc and qc (and nc), and evaluates at the corner's supply and temperature. The codes
to oscillation count from the held qc up to the lowest Q code that oscillates there, and are
negative when the held code oscillates itself. The held rows are the project's own
(signoff/gustel_held.limits.toml, signoff/gustel2_held.limits.toml): centre within 10 MHz of
2.440 GHz, bandwidth 50 to 70 MHz, at least 2 codes to oscillation, and for the two-pole a
ripple of at most 2 dB.

Held figures at each corner, from the held bench in the clean-clone CI run of commit 11dc912
(2026-12-22), whose values the runs of commits d81cc93 and ab3fe5f printed too, on the
extracted array and the schematics of the other blocks. The tail margin is the unit tail's
Vds - Vdsat at the held codes, from the operating point without the signal.

One-pole (`signoff/gustel.toml`):

| Corner | Codes held | Centre (MHz) | Bandwidth (MHz) | Gain (dB) | Codes to oscillation | Tail margin (mV) |
|---|---|---|---|---|---|---|
| typical | 15, 16 | 2438.5 | 59.8 | 8.2 | 9 | 231.0 |
| slow_cold | 6, 16 | 2440.4 | 4.2 | 29.9 | 1 | 104.8 |
| slow_hot | 6, 16 | 2436.3 | 159.1 | -2.0 | 28 | 83.8 |
| fast_cold | 26, 15 | 2444.2 | 24.7 | 17.2 | -3 | 376.9 |
| fast_hot | 26, 15 | 2440.7 | 137.5 | 0.8 | 22 | 361.5 |

Two-pole (`signoff/gustel2.toml`):

| Corner | Codes held | Centre (MHz) | Bandwidth (MHz) | Ripple (dB) | Gain (dB) | Codes to oscillation | Tail margin (mV) |
|---|---|---|---|---|---|---|---|
| typical | 13, 19, 3 | 2445.1 | 60.8 | 0.59 | 6.4 | 6 | 230.9 |
| slow_cold | 5, 20, 3 | 2437.9 | 57.4 | 1.90 | 8.9 | -4 | 104.8 |
| slow_hot | 5, 20, 3 | 2431.6 | 98.1 | 0.56 | -11.5 | 24 | 83.7 |
| fast_cold | 25, 18, 3 | 2438.7 | 61.4 | 0.96 | 5.6 | -7 | 376.8 |
| fast_hot | 25, 18, 3 | 2434.0 | 88.7 | 0.67 | -7.9 | 18 | 361.4 |

The released circuit does not meet the held bandwidth and oscillation-margin rows, because the
Q array's line current is fixed while the coil's loss follows its 3800 ppm/K. Three attempts to
shape the line in temperature are recorded in doc/failures.rst with their held figures. None
landed, because each broke a locked row or a budget of its own (the step row of the Q array, the
bias line's wake-up or power-down current).

## Drift with the codes held

With the codes held, the one-pole's bandwidth moves about 1.5 MHz/K and -0.095 MHz/mV while the
centre stays within 2.1 MHz. The receiver must follow these rules (from `make drift`,
2026-12-22 on the circuits of commit d81cc93, doc/drift.md):

| Rule | Figure |
|---|---|
| A trim near 60 MHz stays within 50 to 70 MHz | about 6.5 K either way, about 100 mV of supply drop and 110 mV of rise (4.4 K of cooling and 80 mV of rise from the 56.7 MHz trim at ff) |
| Retrim qc after | 4 K or 70 mV of change since the last trim |
| Held codes oscillate after wake-up | 38 to 40 K of cooling below the trim temperature (onset -11.1 to -13.2 C after a trim at 27 C) |
| Q codes from the trimmed code to oscillation at the trim point | 9 (8 at ff), one code used up every 4.5 K of cooling |
| Frequency code | needs no retrim for drift |

The two-pole holds 50 to 70 MHz for about 9 K of cooling (18 C) and 28 K of warming (55 C) from
a 27 C trim, moves little with the supply, and oscillates after 21 to 24 K of cooling, so it must
be retrimmed after 6 K of cooling or 20 K of warming (same run). Its AC response at -20 C still
looks like a good trim while one mode of the coupled pair oscillates.

![Bandwidth of held codes against temperature](drift.png)

The drift plot was drawn by `doc/plots.py` from the one-pole results of the `make drift` run of
2026-12-21. The rerun of doc/drift.md gave the same one-pole figures, and the plot was not redrawn.

## Behavioural model

`model/gustel.va` stands for the core with the macro's ports, so a receiver simulates it with the
same coil subcircuit outside. `make model` compiles it with OpenVAF into `build/gustel.osdi`.
Its equations are those of the macro:

| Part | Equation |
|---|---|
| Input transconductor | i = x Iin tanh(Gin v_in / Iin) into lp and ln, with Rin and Cin across the pins |
| Core capacitance | C = C0 + sum of Cf0 to Cf4 over the set fc bits + Cq qc, lp to ln |
| Core loss | G_core + sum of Gf0 to Gf4 over the set fc bits, lp to ln |
| Q array | i = -x Iq tanh(Gq v / Iq), with Gq and Iq summed over the base and the set qc bits |
| Power-down | tau dx/dt = (1 - pd) - x, and every transconductance is scaled by x |
| Buffer | Abuf v_tank through one pole at f_out, about Vout into the mixer load |

The bank's capacitance and loss take one weight a bit rather than one per code step, because
every bit has its own plates and switches. Codes and pd are read at half the supply through a
steep tanh. The model uses only ddt and internal nodes, because OpenVAF compiles cross, timer
and transition but gets them wrong.

The model bench (`benches/model.py`) fits it at each corner from transistor runs of the same
netlists that the other benches simulate. It trims the macro, then takes the core's loss and
capacitance from the lp-ln admittance of the assembled core at qc-2 and qc+2 and at fc-1 to
fc+1, never at the trimmed pair, the per-bit conductances from the Q array's own run over its 64
codes, the bank's per-bit weights from its own run over 32 codes, and the current limits Iin and
Iq from 2.44 GHz drives of the input pair and the Q array at two levels, matched to the tanh's
describing function. tau comes from the bias block's own release. The parameters of each corner
are written to the run folder as a `.model` card with a drop-in `gustel` subcircuit.

At the trimmed codes the model's bandwidth lies within 0.2% of the transistors' at every
corner. The figures below and in the next table come from the model bench in the CI run of
commit be304f3 (2026-12-21):

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Model bandwidth (MHz) | 59.93 | 58.07 | 57.44 | 63.88 | 62.33 |
| Transistor bandwidth (MHz) | 59.84 | 57.96 | 57.39 | 63.80 | 62.21 |
| Bandwidth error (%) | 0.14 | 0.18 | 0.10 | 0.13 | 0.19 |
| Model centre (MHz) | 2438.6 | 2444.3 | 2438.8 | 2440.7 | 2442.7 |
| Iin (mA) | 0.422 | 0.377 | 0.370 | 0.475 | 0.471 |
| Q array knee Iq/Gq (V) | 0.307 | 0.278 | 0.318 | 0.305 | 0.344 |
| tau (ns) | 5.46 | 5.97 | 6.37 | 4.90 | 5.09 |

## Large-signal figures (model)

The model bench measures every record on a 40 MHz grid around 2440.000 MHz, so its 25 ns window
holds whole periods of every tone and product, after 65 ns of settling. Levels are the power
available from the 100 ohm source. The 1 dB compression reference comes from a transient 20 dB
lower, and the third-order product at 2440 MHz is referred to the input through the gain at
2440 MHz. An intercept is printed only where the product rises 3 +- 0.3 dB/dB between two levels
10 dB apart, each at least 20 dB above the numerical floor. The 2440 MHz tone lies -4.3 to
+1.4 MHz from each corner's model centre. Same CI run as the table above:

| Figure (dBm) | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| In-band input P1dB | -28.4 | -28.5 | -28.6 | -27.5 | -27.9 |
| Interferer for 1 dB desensitisation, -200 MHz | -19.8 | -20.4 | -19.7 | -19.7 | -19.0 |
| Same, -80 MHz | -24.2 | -24.0 | -24.1 | -23.8 | -23.6 |
| Same, -40 MHz | -28.1 | -27.5 | -28.1 | -27.4 | -27.3 |
| Same, +40 MHz | -27.9 | -28.6 | -27.8 | -27.6 | -28.0 |
| Same, +80 MHz | -24.2 | -24.8 | -24.1 | -24.0 | -24.1 |
| Same, +200 MHz | -20.0 | -20.7 | -19.9 | -20.0 | -19.4 |
| IIP3, tones at -40 and -80 MHz | -12.5 | -11.7 | -12.3 | -11.9 | -11.5 |
| IIP3, tones at +40 and +80 MHz | -12.0 | -13.0 | -11.8 | -12.1 | -12.3 |
| IIP3, tones at -80 and -160 MHz | -7.5 | -7.8 | -7.4 | -7.4 | -6.6 |
| IIP3, tones at +80 and +160 MHz | -7.2 | -8.1 | -7.0 | -7.4 | -6.8 |

The in-band P1dB meets the specification's -30 dBm stretch row at every corner, with 1.4 dB to
spare at slow_hot. The Q array sets it: the array's conductance is about four times the net
conductance of the tank, so 3% of compression in the array costs 1 dB of gain, and the array's
knee is about 0.3 V. The input pair was scaled down to 0.75 of its first size so that less of the
input reaches the tank (doc/failures.rst), which moved the P1dB up by 1.9 to 3.7 dB and the gain
down by about as much.

One transistor check at typical (`benches/model_check.py`, the command of `make model-check`,
run on 2026-12-21 on the circuits of commit e735d5c, extracted array, 4.8 minutes) runs the
macro at the model's own levels on the same grid and window:

| Check | Model | Transistors |
|---|---|---|
| Compression of a 2440 MHz tone at -28.38 dBm (dB) | 0.99 | 0.94 |
| Drop of a -45 dBm 2440 MHz tone with -20.04 dBm at 2640 MHz (dB) | 1.00 | 0.94 |
| Gain from the source at -48.38 dBm (dB) | 8.08 | 7.94 |
| IIP3, tones at 2480 and 2520 MHz, -48.38 and -38.38 dBm a tone (dBm) | -11.99 | -11.31 |
| Slope of the 2440 MHz product between those levels (dB/dB) | 2.98 | 2.99 |

The two-tone levels are those the model bench uses, 10 and 20 dB under the model's P1dB. Each
product is referred to the input through its own gain at -70 dBm (8.09 dB on the model,
7.95 dB on the transistors). The transistors compress about 0.06 dB less than the model at both
one-tone points, so their own P1dB and desensitisation levels lie slightly above the model's,
and their intercept lies 0.7 dB above the model's.

![Compression and intermodulation at typical, model](compression_typical.png)

The compression plot is drawn by `doc/plots.py` from the model fitted at typical (2026-12-21,
the circuits and model of commit e735d5c).

## Two-pole version (gustel2)

`gustel2` is a second top built from the same blocks. Tank 1 carries the input stage, a bank
and a Q array, tank 2 a bank, a Q array and the followers, and each tank sits on one winding
of a coupled coil pair outside the core. The coils couple with k = 0.018 between corresponding
halves, which puts the even and odd modes about 44 MHz apart, so near the flattest Q code the
-3 dB bandwidth follows k and one Q code moves it by about 1 MHz. The bandwidth is therefore
set by the coil pair, and the Q code is trimmed for the flattest passband.

The coils' series loss makes part of their mutual admittance in phase with the tank voltage
(-94.9 uS against +j373.6 uS at typical, from the gustel_coil2 block deck, close to
-2 k G_coil). That in-phase part gives the two modes different net conductances, so one peak
of the passband rises and the other sinks. The neutralizer injects into each tank a current
proportional to the other tank's voltage, the same in both directions as a reciprocal coupling
must be. nc3 picks the sign, because the sign of the coils' coupling depends on how the receiver
lays them out, and nc[2:0] the size in binary steps. Its cells are degenerated pairs, linear to
within 3% of their small-signal transconductance at 0.3 V peak on the tank, which is the Q
array's knee.

The tanks share fc and qc, so they must match at the same codes. A follower twin loads tank 1
as the followers load tank 2, into its own copy of the mixer-input model, and tank 2 carries the
input stage's cascodes and pair held off, with a 70 kohm rppd for the working cascodes' output
conductance. Nothing more hangs on vg_in than in the one-pole, so the vg_in loop keeps its
compensation.

![Two-pole response at typical beside the one-pole](response2_typical.png)

The plot is drawn by `doc/plots.py` (`make plots`) from its own trims of both tops at typical
with the extracted arrays (2026-12-21, the circuits of commit 4fba48b). The neutralizer off and
reversed curves keep the trimmed fc and qc.

### Ports

The ports are those of gustel with lp and ln replaced and the neutralizer code added:

| Port | Direction | Level | Meaning |
|---|---|---|---|
| l1p, l1n | inout | vdd DC | Tank 1, tied to coil 1 outside the core |
| l2p, l2n | inout | vdd DC | Tank 2, tied to coil 2 outside the core |
| nc[3:0] | input | CMOS | Neutralizer code: nc3 the sign, nc[2:0] the size |

### Trimming

Each pass sets qc for the least ripple over the centre +-20 MHz, then nc for the least tilt
(the gain a third of the bandwidth below the centre minus that a third above), then fc for the
centre, because qc and nc move the centre by up to a frequency step. The trim starts from the
frequency code nearest 2.44 GHz at qc 0 with the neutralizer off and stops when no code moves,
after at most four passes. A set of codes that repeats takes the set of its 2 x 2 x 2
neighbourhood with most margin to the centre, ripple and oscillation rows. A code is never kept
where the real part of tank 1's driving-point impedance is negative at a peak, which is how a
mode with net negative conductance shows in an AC analysis.

### Trimmed figures at each corner

From `signoff run signoff/gustel2.toml` in the CI run of commit 11dc912 (2026-12-22) (both Q
arrays extracted, the other blocks schematics with estimated wire loads). Every figure but the
ring-down ratio equals that of the CI run of commit 941d8ea, whose ring-down runs ended at 212 ns
instead of 203 ns; the envelope at 200 ns lies near the numerical floor.

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Codes fc, qc, nc | 13, 19, 3 | 5, 12, 3 | 4, 37, 5 | 25, 8, 2 | 24, 30, 4 |
| Centre (MHz) | 2445.1 | 2441.7 | 2435.8 | 2444.2 | 2437.1 |
| Bandwidth (MHz) | 60.8 | 60.3 | 59.2 | 59.8 | 60.1 |
| Ripple over the centre +-20 MHz (dB) | 0.59 | 0.51 | 0.61 | 0.57 | 0.58 |
| Tilt (dB) | 0.13 | -0.07 | -0.19 | 0.25 | -0.06 |
| Rejection at 200 MHz (dB) | 33.8 | 34.7 | 34.4 | 34.7 | 34.0 |
| Gain, input pins to mixer input (dB) | 6.4 | 7.3 | 5.3 | 8.6 | 6.3 |
| Q codes to the first that oscillates | 6 | 5 | 6 | 4 | 6 |
| Active power (mW) | 9.19 | 6.85 | 8.19 | 10.45 | 12.05 |
| Noise figure, estimate (dB) | 15.1 | 13.2 | 17.5 | 12.4 | 16.9 |
| Ring-down ratio, 200 ns over 40 ns | 2.3e-8 | 4.1e-6 | 1.7e-8 | 2.8e-6 | 9.4e-8 |
| Wake-up to within 1 dB (ns) | 29.2 | 31.7 | 34.1 | 26.6 | 28.9 |

The 8 mismatch samples at typical trim to fc 13 or 14, qc 19 or 20 and nc 3, with centres of
2435.1 to 2445.2 MHz, bandwidths of 59.7 to 60.8 MHz and 0.44 to 0.57 dB of ripple. The power and
gain rows hold at typical alone, where the plan puts them, and the noise figure is printed with no
row. The tanks run at about half the one-pole's net conductance, so the Q arrays' noise weighs
more than in the one-pole.

### Neutralizer

The gustel_neut block deck (`make blocks`, or `python3 -m gustel.blocks gustel_neut --corner
NAME`) drives one tank differentially around vdd and reads the current drawn from the other,
on the circuit of commit 30e9423 (2026-12-21):

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Step (uS) | 14.4 | 13.8 | 13.0 | 16.1 | 14.8 |
| Full scale each way (uS) | 101.0 | 96.7 | 90.8 | 112.5 | 103.6 |
| Reactive part at full scale (uS) | 4.6 | 7.0 | 3.6 | 4.5 | 0.6 |
| Describing function at 0.3 V over small signal | 0.978 | 0.974 | 0.975 | 0.979 | 0.979 |
| Current at full code (uA) | 244 | 207 | 226 | 266 | 279 |
| Tail margin with 0.3 V swing (mV) | 327 | 195 | 164 | 487 | 459 |

The two directions agree to within 1e-9 uS and every step is equal. The plan asked for at
least +-100 uS in steps of at most 15 uS. That holds at typical and fast_hot. fast_cold steps
by 16.1 uS, and slow_cold and slow_hot reach 96.7 and 90.8 uS, while the trims there use at
most five steps (signoff/pending).

### Tank match

`make tank-match` trims the two-pole at typical, then sets the coils' coupling to 1e-9 and
reads each tank's driving-point impedance with the neutralizer off. At the trimmed codes (fc 13,
qc 19) tank 1 resonates at 2446.5 MHz with 317.7 uS of net conductance and tank 2 at 2445.0 MHz
with 320.9 uS (2026-12-21), against the plan's 3 MHz and 20 uS. Before the rppd stood in for
the cascodes' output conductance the two differed by 19.9 uS.

### Power-down, wake-up and the vg_in loop

With pd high the two-pole draws 0.451 uA at fast_hot with every bit clear and 0.447 uA with
fc 31, qc 63 and nc at full size in either sign (benches/powerdown2.sp in the CI run above), against
the plan's line-by-line 0.55 uA and the 1 uA row. The neutralizer's own share is about 0.05 uA
(block deck at fast_hot). A -45 dBm centre tone is within 1 dB of its final amplitude 26.6 to
34.1 ns after pd falls, and the settled amplitude agrees with the AC gain within 0.05 dB. The
vg_in loop carries the same load as in the one-pole and keeps 63.5 to 100.0 degrees of phase
margin, settled and waking, at every corner.

## Layout

The Q array is the drawn block: 22 unit slots in two rows, placed common-centroid inside a ring
of 30 dummy units, on 3586 um2 (`layout/qarray.py`). It passes DRC and LVS in signoff, and the
macro benches simulate its extracted netlist (capacitance only). The other blocks are not drawn
yet.

![Q array layout](qarray_layout.png)

The picture is rendered from the GDS by `layout/render.py` (`make layout-png`).

## Limits of this revision

- The Q array is the one drawn block; the other five blocks have no layout yet and are simulated
  from their schematics with estimated wire loads.
- The filter does not track temperature. A held trim oscillates after 38 to 40 K of cooling, so
  the receiver must retrim as above, and the held bandwidth and oscillation-margin rows are not
  met at the far corners (signoff/pending).
- The input pair gives 1.78 mS of differential transconductance at typical, below the plan's
  2.2 mS, because it was scaled down to raise the in-band P1dB (doc/failures.rst). The gain
  and the noise figure pay for it. The noise figure estimate exceeds 15 dB at slow_hot and at the
  hot crossings, where the specification sets no noise row.
- The input pair's tail keeps less than the plan's 50 mV of headroom at slow_hot (36 mV) and at
  the slow_hot_bcs crossing (12.5 mV), both from `benches/crossings.py` on the circuits of
  commit e735d5c with the extracted array (2026-12-21). Every row still holds (doc/crossings.md).
- The two-pole's neutralizer is simulated from its schematic with estimated wire loads; it is
  not drawn. Its range and step meet the plan at typical and fast_hot only (see above and
  signoff/pending).
- The two-pole's planted fault (gustel2_coil2_swapped) fails its ripple row by 0.05 to 0.28 dB
  at three corners and passes at two, because the trim walks the Q code down to a wide
  passband where the tilt weighs less. Its bandwidth and rejection miss their rows by far more.
- The two-pole has no Verilog-A model, and it has not been run at the crossing corners:
  `make crossings` and the model benches cover the one-pole alone.
