Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix.

Bank pull-ups loaded the tank
  The first bank had its off-drain pull-ups on vdd. At code 0 they loaded the resonator with
  105 uS, three times the 30 uS budget. The pull-ups now hang from lp and ln, so each one is seen
  through its own plate and the off-state divider. Code-0 bank loss fell to 21.6 uS at typical
  (benches/blocks/gustel_capbank.sp).

Bank LSB under-weighted
  With switches scaled to the plates, the fixed drain parasitics made the 30 fF bit add only 0.91
  of its binary share, and the carry steps grew to 13.4 MHz. The switches of bits 0 to 2 were
  narrowed until every bit's share was within 0.05%. The largest step is now 9.7 MHz at typical.

Bank MSB switches slow to turn on
  A 1 um stacked driver took 40 ns to charge the two 392 um switches of bit 4. The driver is now
  3 um wide and turns them on in 14 ns.

Bank tuning range short of the plan
  The plan asked for about 310 MHz of range. With the lv NMOS an on-resistance times off-state
  capacitance of about 0.36 ps, and switch widths fixed by the 0.1 mS bank-loss budget at code 31,
  the range is 257 MHz at typical. Widening the range would cost bank loss at code 31. This is
  still open and is checked against the centre row at every corner.

Reference switch starved at slow_cold
  An NMOS pin switch on the drain side of the reference diode had almost no overdrive with the pin
  at 0.5 V and its gate at 1.08 V. The pin rose to 0.93 V and every line fell 20%. The switch now
  sits under the diode, and the diode connection closes through a transmission gate.

Bias branches with one off device
  The cascode-gate branch and the vg_in driver each had a single off device in power-down. Both
  now have two series switches, and the driver gate is clamped to vss.

Tail currents low in narrow fingers
  Narrow fingers of sg13_lv_nmos carry less current per um than the 10 um reference fingers
  (8.5 uA/um at 5 um, 7 uA/um at 1 to 2 um), which left the Q cell tails and the bias lines 8 to
  25% low. Every mirror now uses fingers of the reference width, and the small split tails of
  bits 1 and 0 are sized up to match.

Q array leakage in power-down
  With single enable switches the Q array leaked 271 nA at fast_hot, because the node between
  switch and tail sits near vss and the short switch sees the whole supply. Two switches in series
  per cell brought it to 64 nA at a cost of 100 mV of drop.

Degeneration too strong
  The first degenerated cells had gm R of 0.53 to 0.56 against the 0.5 budget. Shorter rppd and
  retrimmed tails bring the worst corner to 0.47.

Trim search too slow
  The first trim swept all 32 frequency codes and all 64 Q codes as AC runs, 110 points and
  217 s at typical. Both codes now move monotonically along a bisection, with a scan only where a
  point cannot be measured, and the trim takes about 31 points and 60 s.

Held trim oscillates on cooling
  Codes trimmed at 1.20 V and 27 C and then held oscillate below about -13 C in every process,
  and after wake-up at -20 C the output settles into an 83 to 93 mV limit cycle. On cooling the
  coil's loss falls and the Q array's negative conductance rises, so the net conductance crosses
  zero after about 40 K. No circuit fix was made. The receiver must retrim within
  6 K and 100 mV of the last trim (doc/drift.md, ``make drift``).

Held trim misses the held rows at the far corners
  The held bench trims once at 1.20 V and 27 C on each corner's process and passives and keeps
  the codes at the corner's own supply and temperature (`signoff sim signoff/gustel.toml held
  --corner NAME` and the same for gustel2, bench of commit d1d7412 on the circuits of commit
  aed758f, 2026-12-22). Both tops meet every held row at typical and miss some at every other
  corner, while the held centre stays between 2431.6 and 2445.1 MHz:

  ==================  =========  =========  =========  =========
  Held figure         slow_cold  slow_hot   fast_cold  fast_hot
  ==================  =========  =========  =========  =========
  one-pole bw (MHz)   4.2        159.1      24.7       137.6
  one-pole margin     1          28         -3         22
  two-pole bw (MHz)   57.4       98.1       61.4       88.7
  two-pole ripple     1.90 dB    0.56 dB    0.96 dB    0.67 dB
  two-pole margin     -4         24         -7         18
  ==================  =========  =========  =========  =========

  The margin counts Q codes from the held code to the lowest that oscillates, and when the held
  code oscillates itself, minus the codes down to the highest stable one. The cause is the
  one doc/drift.md found. The coil's loss follows its 3800 ppm/K while the Q array's current is
  fixed, so the net conductance falls on cooling and rises on heating. Note that the two-pole
  at slow_cold and fast_cold passes the held bandwidth and ripple rows with a mode that
  oscillates, because an AC analysis shows a negative conductance as the same passband as a
  positive one, so only held_osc_margin catches it. These runs are the baseline of the three
  attempts below, none of which landed.

Held trim, attempt 1: the whole array on a shaped line
  The plan's design. Every Q cell was widened for the hot current (tails at 5 uA/um on two
  10.4 um fingers, enable switches twice as wide, redrawn and re-extracted), and the bias block
  fed bn_q from a generator of Ir (Ip/Ir)^2 + 3 Ir (Ip/Ir)^4, with Ip a weak-inversion PTAT
  current over rppd and Ir a share of the reference, both made in translinear cells. Its line
  went 0.625 to 0.671 of the 27 C value at -20 C and 1.53 to 1.68 times at 85 C over process and
  rppd corner (gustel_bias block deck, commit 53d2efb). Held bench at every corner on both tops
  (`signoff sim signoff/TOP.toml held --corner NAME --samples 0`, extracted array, branch att1
  at commit aedc16a, 2026-12-22):

  ====================  ========  =========  ========  =========  ========
  Held figure           typical   slow_cold  slow_hot  fast_cold  fast_hot
  ====================  ========  =========  ========  =========  ========
  one-pole bw (MHz)     57.9      52.2       90.0      47.4       66.6
  one-pole margin       8         11         13        7          7
  one-pole centre       2438.7    2443.4     2430.7    2448.6     2435.0
  two-pole bw (MHz)     60.5      60.4       62.9      58.3       58.9
  two-pole ripple (dB)  0.54      0.45       1.17      1.14       0.89
  two-pole margin       5         7          9         4          4
  two-pole centre       2445.0    2441.3     2426.0    2444.4     2427.8
  ====================  ========  =========  ========  =========  ========

  The one-pole misses at slow_hot (the shaped level follows rppd as R^-3.5, so the wcs resistor
  takes the hot line down to about 1.53 times, and 1.08 V widens it further) and at fast_cold
  (cold and 1.32 V both narrow it), and the two-pole's centre leaves its window at both hot
  corners, where the larger array current adds capacitance. Every other held row is met, the
  two-pole's bandwidth, ripple and oscillation margin at every corner. It could not
  land, because under such a line the drawn array misses the locked step row at the hot corners
  (109.4 uS at fast_hot and 91.0 uS at slow_hot against 89 uS) and the step_min row at the cold
  ones (3.8 and 11.9 uS against 15 uS), see "Q array steps under the shaped line", and because
  the generator missed its own wake-up budget (bn_q within 1% only 21 to 94 ns after pd falls,
  with 87 to 373% of tail overshoot) and added 95 nA of power-down current against 50 nA. The
  next attempt keeps the switched bits on a fixed line, so that the steps do not move.

Held trim, attempt 2: the base alone on a steep line
  A step between adjacent codes involves the bits only, so the bits went back to the fixed line
  and the cells of commit aed758f, and the five always-on base units took a line of their own,
  bn_t, with three-finger tails for 2.6 times their 27 C current (see "Q array steps under the
  shaped line, with the shaping moved to the base"; the split array passes its own configuration).
  Macro runs with an ideal line showed what the base alone must carry to hold the net
  conductance of the 27 C trim: 0.307 to 0.331 of its 27 C current at -20 C and 2.53 to 2.58
  times at 85 C, 1.12 times at 1.08 V and 0.90 times at 1.32 V, over tt, ss and ff (AC of the
  lp-ln admittance at held codes, 2026-12-22). The generator was a PTAT current minus a
  threshold-referenced current, both over rppd. Held bench as above on the schematic blocks
  (`--schematic`, branch att2 at commit 3ae9f09):

  ====================  ========  =========  ========  =========  ========
  Held figure           typical   slow_cold  slow_hot  fast_cold  fast_hot
  ====================  ========  =========  ========  =========  ========
  one-pole bw (MHz)     58.1      44.1       91.5      42.5       76.3
  one-pole margin       9         7          16        6          12
  one-pole centre       2436.5    2438.6     2425.2    2449.7     2437.2
  two-pole bw (MHz)     60.7      57.5       66.4      55.3       62.4
  two-pole ripple (dB)  0.57      1.95       1.10      2.85       1.12
  two-pole margin       6         4          12        3          9
  two-pole centre       2442.8    2447.7     2432.5    2445.4     2431.1
  ====================  ========  =========  ========  =========  ========

  The two-pole met every held row except the ripple at fast_cold, and the one-pole missed the
  bandwidth at every far corner and the centre at slow_hot. The linear form cannot reach 2.55 at
  85 C, and the threshold term, about twice the line at
  27 C, moves the line's zero crossing with the process: at -20 C the line was 0.44 of its
  27 C value at tt, 0.14 at ss and 0.64 at ff against the 0.31 the base needs (gustel_bias block
  deck, commit de90667). The generator also missed its wake-up and power-down budgets. The next
  attempt takes the shape that the drawn cells tolerate on the whole array.

Held trim, attempt 3: the whole array on a PTAT line
  With the drawn array of commit aed758f and a bench line of 100 uA x T/300 K x 260/rsh_rppd,
  the qarray bench meets both step rows at the four far corners with 8 samples each (largest
  step 51.4 to 76.1 uS, smallest 32.4 to 52.5 uS), and the unit tail keeps 63.5 mV of margin at
  slow_hot in the macro. So bn_q was fed from a plain PTAT generator: a weak-inversion pair with
  K = 8 over a 27 k rppd, its wide device cascoded to the unit's drain voltage, and a buffered
  chain into the unchanged line diode. Its line is 0.852 to 0.855 of its 27 C value at -20 C and
  1.184 to 1.187 times at 85 C over the corners, and the rppd corner moves the shape by under
  0.003 (gustel_bias block deck, commit 9bbcc4a). Held bench on the extracted array (branch
  att3b at commit 8d77136):

  ====================  ========  =========  ========  =========  ========
  Held figure           typical   slow_cold  slow_hot  fast_cold  fast_hot
  ====================  ========  =========  ========  =========  ========
  one-pole bw (MHz)     56.7      20.5       133.1     8.1        121.8
  one-pole margin       9         4          23        2          17
  one-pole centre       2438.3    2441.5     2434.2    2446.0     2439.3
  two-pole bw (MHz)     60.5      3.3        83.5      55.8       75.1
  two-pole ripple (dB)  0.54      24.1       0.75      2.35       0.89
  two-pole margin       6         -1         19        -4         12
  two-pole centre       2444.7    2460.3     2429.7    2440.2     2432.1
  ====================  ========  =========  ========  =========  ========

  A PTAT line corrects only about a third of the drift, the two-pole's held codes still
  oscillate at both cold corners, and its generator also missed the wake-up
  budget (20.8 to 51.9 ns, up to 84% overshoot) and the supply figure (1 to 1.3% per 100 mV
  against 0.5%). It was not landed.

Q array steps under the shaped line
  With the tails at 5 uA/um and the benches fed from the shaped stand-in line (0.65, 1.0 and
  1.6 times at -20, 27 and 85 C, times 260/rsh_rppd), the array misses both step rows.
  `signoff run -j 2 signoff/gustel_qarray.toml` (commit 7e3d14d without its logic-rail DRC
  fix, same devices, 2026-12-22) gave a largest step of 109.4 uS at fast_hot sample 6 and 91.0
  uS at slow_hot sample 6, against 89 uS, and a smallest step of 3.8 uS at slow_cold sample 1
  and 11.9 uS at fast_cold sample 1, against 15 uS. At fast_hot the line runs 1.78 times its
  typical current, so even the mildest samples step 85 to 88 uS. At the cold corners it runs
  0.59 to 0.72 times, and the same mismatch draw that adds 20 uS at the hot corners takes the
  cold steps near zero. The two rows together allow a spread of about 1.9 between the cold and
  hot nominal steps before mismatch, and the shaped line alone spreads them about 1.9. This
  stopped attempt 1.

Q array steps under the shaped line, with the shaping moved to the base
  For attempt 2 the temperature shaping fed the always-on base alone, because a step between
  adjacent codes involves only the switched bits. The bits went back to the fixed bn_q line at
  10 uA/um with the cells of commit aed758f, and the five base units took the shaped line on a
  port of their own, bn_t. Each base unit has a three-finger 31.2/0.5 tail at 2.82 uA/um at 27 C and
  two 18 um enable switches, so at slow_hot its tail stayed 69 mV above the saturation edge
  with the line at 2.6 times 88 uA (`python3 -m gustel.blocks gustel_qarray --corner
  slow_hot`, schematic). The wider base unit needs a 5.6 um slot, and the array grew to
  6624 um2. `signoff run -j 2 signoff/gustel_qarray.toml` (commit 93c80db, 2026-12-22) ends
  SIGNOFF PASS, with steps of 23.6 to 82.1 uS over the five corners and 8 samples each.

Held rows out of reach with these blocks
  After three attempts the held bandwidth and oscillation-margin rows stay unmet on both tops,
  and the released circuits keep the fixed bn_q line. The best one-pole figures are those of
  attempt 1 (47.4 MHz at fast_cold and 90.0 MHz at slow_hot, at least 7 codes from oscillation
  everywhere), and attempts 1 and 2 each met every two-pole row but one (the centre at the hot
  corners, and the ripple at fast_cold). What limits it is the array, not
  the generator alone. Tracking the coil's 3800 ppm/K needs the array's conductance 1.27 times
  higher at 85 C than at 27 C, so on one line every step grows with it, and with the rppd corner
  on top the locked 89 uS step row fails at the hot corners while the cold corners lose the
  15 uS step_min row. The drawn cells' tails have the headroom for about 1.1 times their current
  at slow_hot, and widening them cost matching. Putting all the tracking on the base keeps the
  steps but needs an 8 times span (0.31 to 2.55) that no generator here met over process. A way
  on would be better-matched, larger unit cells that hold the step row at 1.6 to 1.8 times the
  current, at the cost of lp and ln capacitance and bank range, or a base generator with a
  convex span held to a few percent over process. Both change the plan and need its review.

Shaped generators in weak inversion
  Three lessons from the generators of the attempts. In this kit a weak-inversion unit gains
  about 1% of drain current per 10 mV of drain voltage, even at 2u long, so every ratio device
  needs its drain held at its partner's voltage by a diode or a cascode. A PTAT pair drawn as
  unequal fingers, or at 0.18u, came out 5 to 27 mV above Vt ln K and lost a quarter of its
  slope, so the wide device is built of the unit's fingers at 0.5u. And a chain of nodes run at
  1 to 5 uA from power-down clamps settles in 20 to 90 ns with tens of percent of overshoot; a
  generator that must settle within 20 ns needs its output chain at tens of uA and a current-
  limited kick.

Base tails carry more than their line
  The split array's base tails at 2.8 uA/um and L = 0.5 um run close to weak inversion, where
  the drain voltage moves their current against the diode's: 1.13 times the line at typical,
  1.46 at fast_cold and 0.93 at slow_hot (gustel_qarray block deck, branch qarray at commit
  93c80db). A base generator must therefore be judged by the tail current.

Input pair headroom at low supply
  At ff, 85 C and 1.08 V with best-case rppd, vg_in falls to 0.743 V (0.887 V at fast_hot),
  because the replica resistor runs low and the vg_in follower's offset above its target
  shrinks at low supply. The input pair's tail then keeps 41 mV above its saturation edge, and
  15 mV at slow_hot_bcs, against the plan's 50 mV. The pair still works and every row holds, so
  it is not fixed yet and is listed in doc/crossings.md.

Q array layout, first DRC run
  The first drawing of layout/qarray.py failed the kit's DRC on four counts. Neighbouring PMOS
  implants in the enable gates and in the half and quarter cells left pSD notches under 0.31 um,
  lone via landings on device strips were under the 0.09 um2 Metal1 minimum, the via on each
  unit's tail gate came within 0.165 um of the cs bar, and the logic supply rails were tied to
  the collectors right where the bn_q row tracks cross them. One pSD now covers each PMOS row,
  the landings are enlarged, the tail-gate via pad is turned across the strip, and the logic
  column sits 1.9 um lower. `signoff run signoff/gustel_qarray.toml --only drc` is clean.

Bits 1 and 0 light at slow_cold
  The first extracted run (`signoff run signoff/gustel_qarray.toml -j 2`, 2026-12-20) missed the
  locked step row at one sample: 89.54 uS at slow_cold sample 3, against 89 uS. The step was the
  31 to 32 carry. In that draw the eight bit-5 units were about 1% strong, and the degenerated
  cells were light: at slow_cold the schematic gives bit 0 0.232 and bit 1 0.484 of a unit,
  against 0.249 and 0.505 at typical, so every major carry was already 1.14 LSB before mismatch.
  These weights come from the block deck on the schematic without mismatch
  (`python3 -m gustel.blocks gustel_qarray --corner slow_cold`, and `--corner typical`,
  2026-12-20). The rppd degeneration is now shorter (2.0 um for bit 1, 4.5 um for bit 0). The
  same deck now gives a 31 to 32 carry of 1.03 LSB at slow_cold and 0.87 LSB at typical, and the
  extracted rerun passes with a largest step of 82.4 uS (slow_cold sample 3).

Q array deck slow under reset
  The 64-code deck first changed codes with alterparam and reset, and every reset reloaded the
  corner libraries, about 2 s a code. The code sources are now changed with alter. One run takes
  about 65 s on the extracted netlist, mostly in the operating point of its 561 devices, half of
  which are the shorted dummies.

Frequency code room after extraction
  With the extracted Q array in the macro (about 51 fF of wiring a side on lp and ln), the trim
  put 2.44 GHz at fc 1 at slow_hot and fc 25 at fast_cold (`signoff sim signoff/gustel.toml
  trim --corner NAME --samples 0`, 2026-12-20). Re-centring the fixed MIM alone would have left
  2.44 GHz at codes 3 and 28, exactly three codes from each end, because the corners spread
  over 24 codes of a 257 MHz bank. The bank's plates and switch widths were widened by 10%,
  which keeps each bit's Ron times C, and the fixed MIM went from 17.93 um to 17.40 um plates.
  The same trims now land on codes 5 (slow_hot) to 27 (fast_cold).

Extracted array too slow for the macro transients
  With the Q array's layout key in signoff/gustel.toml, every macro bench simulated Magic's
  extracted netlist as signoff extract writes it: 561 transistors, 300 of them dummies with all
  four terminals on vss and every other finger split into a device of its own. In a CI run of
  commit f93cf44 that shared the machine with the crossing and drift runs, every ring-down and
  three wake-up runs passed signoff's 30-minute run limit. A 30 ns macro transient at typical
  (fc 14, qc 16, the ring-down settings, one ngspice thread each, three runs side by side on the
  top of commit 8177f90, 2026-12-21) took 81.5 s on that netlist, 50.5 s with the dummies
  dropped and 39.1 s on the schematic. `make pex` now writes
  build/pex/gustel_qarray.spice from the same extraction with the shorted transistors dropped and
  parallel fingers merged into m (gustel/netlist.py, 181 transistors, every capacitor kept), and
  signoff/gustel.toml names it as the array's extracted netlist, which signoff matches to the
  schematic. The same transient takes 38.1 s on it (run alone), and a whole ring-down run at typical
  (`signoff sim signoff/gustel.toml ringdown --corner typical --samples 0`, 2026-12-21) 11.5
  minutes.

vg_in loop margin at wake-up
  The vgloop deck (benches/vgloop.sp, Tian's probe between vg_sense and vg_in, `signoff sim
  signoff/gustel.toml vgloop --corner NAME --samples 0`, 2026-12-21) found the vg_in driver
  loop with 72 to 106 degrees of phase margin when settled, but with 27.9 degrees at slow_cold
  and 40.8 at slow_hot in the wake-up state. With the gate resistors bypassed, the 2.2 pF of
  input gates sits right on vg_in and its pole falls near the loop's 72 MHz unity gain, while
  the boost raises the loop gain from 28.6 to 36.6 dB. A plain cap from drvgate to vdd made it
  worse (21 degrees with 0.1 pF), because it pulls the drvgate pole down towards the vg_in pole.
  A 40 k rppd and a 0.2 pF cap_cmim in series from drvgate to vdd now cut the follower's gain
  above 20 MHz. The wake-up state keeps 63.5 degrees at slow_cold and 82.5 at typical, and the
  settled loop 88.9 to 100 degrees. The cap slows drvgate at wake-up, so in a transient of the
  two blocks at slow_cold vg_in now rises 45 mV over its target instead of 29 mV. The wake-up
  bench still settles within 1 dB after 34.2 ns at slow_cold and 26.8 ns at typical.

Model fit's code runs in gmin stepping
  The first fit ran the Q array's 64 codes and the bank's 32 in one deck, with the bias block
  feeding bn_q. Every code's operating point fell into dynamic gmin stepping, and that run took
  152 s (typical, fc 15, qc 16, schematic blocks with the extracted Q array, 2026-12-21). The fit
  now takes bn_q from an operating point of the bias block alone and holds it with a source in
  the array's own run, and it runs the bank apart. The two take about 15 s.

Model fit's drive transients too slow
  Three 8 ns transients of the bias block, input pair, Q array and buffer at a 2 ps step and
  reltol 1e-6 took 175 s in the same set-up. At 4 ps and reltol 1e-5 the fundamental currents
  agree with them within 3.3e-4, and each transient takes about 15 s. With two ngspice processes
  the whole fit takes about 55 s at typical.

Buffer pole fit lost its slope
  The buffer's pole was fitted as 1 / abs(H)^2 against f^2 with f in Hz. numpy's least squares
  dropped the f^2 column as rank-deficient and returned Abuf = 4.7e18 with a pole below 1 Hz,
  and the model's gain came out about 0.4 dB high. The fit now scales f to the top of the sweep,
  and tests/test_fit.py holds it to a known pole.

Model input without its loss
  With only a capacitance across its inputs, the model's gain from the source was 0.13 dB above
  the transistors' at typical. The gate network puts about 9.2 kohm across the pins, which takes
  0.1 dB from the 100 ohm source. The model now has Rin beside Cin, and the two gains agree
  within 0.07 dB at typical, slow_hot and fast_cold.

Reference mirror in the model's transients
  A 90 ns model transient on the whole bench fixture took 4.2 s, against 1.6 s without the
  fixture's PSP reference mirror. The records take about 56 transients a corner, so the model's
  runs feed its reference pin (a resistor in the model) from an ideal 20 uA source instead.

Verilog-A keyword as a pin name
  OpenVAF refused the port ln, because ln is Verilog-A's natural logarithm. The model names the
  pin with the escaped identifier ``\ln``, and its position in the port list is unchanged.

Trim operating points in gmin stepping
  Every AC point of the trim computes its own operating point, and on the macro each one fails
  direct Newton and takes 400 to 580 iterations of dynamic gmin stepping, about 1.1 s, while the
  kit and the netlist take about 2.2 s to load. A trim was 23 ngspice processes and 68 analyses,
  140 s at typical. We tried seeding every operating point from the run's first solution with a
  .nodeset of all 262 circuit nodes. At the same codes the operating point then converges in 6 to
  14 iterations, but from a solution at other codes it still falls into gmin stepping (447 to 582
  iterations), because 116 nodes of the bank and the Q array follow the code bits. Nodesets that
  follow the bits work (6 iterations), but they need alterparam and reset at every point, and a
  reset costs 0.65 s, about what it saves. The trim therefore keeps one ngspice in pipe mode for
  the whole bench run, skips the failing direct Newton attempt (noopiter), and runs the lp-ln
  sign test only where the search reads it. A trim is now 32 responses and 11 sign tests in one
  process, 38 s at typical with the same codes and figures (signoff sim, 2026-12-21).

In-band P1dB short of the stretch row
  The model's in-band input P1dB was -30.3 dBm at typical, -30.6 at slow_cold, -30.4 at
  slow_hot, -31.2 at fast_cold and -29.9 at fast_hot (CI run of commit 6fb2b19), against the
  -30 dBm stretch row. The Q array sets it. Its conductance is about four times the net
  conductance of the tank, so a small compression of the array shows four times larger in the
  gain, and the array compresses at a fixed tank swing. The input transconductance only decides
  how much input that swing takes, so every dB of gm given up moves the input P1dB up by a dB.
  We weighed three changes. Less gm costs gain (10.4 dB at typical against a 0 dB row) and noise
  figure (11.2 dB against a 15 dB row) and needs no layout. More tail current per unit of
  negative conductance in the array, or degenerated unit cells, raise the knee but cost power,
  a redrawn array and headroom in the array's four-device stack at 1.08 V, where the pair's
  source node is already the tightest. We took the first.

  Attempt 1 scaled the input stage to 0.75 at the same current density and finger width: the
  pair and cascodes from 40 um to 30 um, the tail from 88 um to 66 um (0.8 to 0.6 mA), and the
  enable switch from 60 um to 40 um. The bias block's gate-target replica keeps its density, so
  vg_in is unchanged. The differential gm fell from 2.34 to 1.78 mS (2.4 dB, gm block deck at
  typical). Model bench at each corner (signoff sim, 2026-12-21, circuits of commit e735d5c):

  ==============  =======  =========  ========  =========  ========
  P1dB (dBm)      typical  slow_cold  slow_hot  fast_cold  fast_hot
  ==============  =======  =========  ========  =========  ========
  before          -30.26   -30.63     -30.44    -31.21     -29.88
  attempt 1       -28.38   -28.48     -28.57    -27.51     -27.91
  ==============  =======  =========  ========  =========  ========

  The row is met at every corner with at least 1.4 dB to spare. The gain from the trim bench at
  typical fell to 8.2 dB and the noise figure rose to 13.1 dB, 0.86 dB for each dB of gain. The
  other corners move by the gm change alone except fast_cold, where the trim now lands on qc 4
  (63.8 MHz) instead of qc 5 (56.7 MHz). A wider passband leans less on the array, so about
  1.2 dB of the 3.7 dB gained there comes from the code step. Every trim row held at every corner
  and on the 8 samples (trim bench, same day), and no second attempt was needed.

Neutralizer cells with a phase lead
  The first neutralizer pairs were 2 um by 0.13 um devices over rppd degeneration. At these
  impedances the capacitance of the source nodes against the degeneration gave the cell's
  transconductance a lead of about 20 degrees, and its quadrature part put 5.4 to 7.8 uS of loss
  on each tank (gustel_neut block deck on that first cut, 2026-12-21, not kept). The input devices are now 1 um wide and 0.4 um long, whose own gate-source
  capacitance cancels most of that lead, and bit 0 is a whole unit with half of each device
  draining into vdd rather than a smaller cell, whose rppd and junctions led even more. At full
  code the reactive part is 0.6 to 7.0 uS over the corners (gustel_neut block deck on the
  circuit of commit 30e9423, 2026-12-21).

Two-pole trim's first Q code next to oscillation
  The first pass brackets the Q code at which the flatness (centre gain minus the mean of the
  gains 20 MHz either side) changes sign. With the neutralizer still at zero, the mode with less
  loss sharpens into one narrow peak well before the other, and that peak reads as positive
  flatness again, so the bisection landed on qc 23, one code under the first oscillating code,
  instead of near qc 19 (trim bench at typical with a behavioural stand-in for the neutralizer,
  before the neutralizer was designed, 2026-12-21). A passband narrower than 40 MHz now counts as
  past the crossing.

Two-pole trim too slow
  The first cut of the three-code trim took 104 analyses and 3.1 minutes at typical (the same
  stand-in run). Each sign
  test was two AC analyses (one per tank), each with its own operating point, and the tie-break
  after a cycle bisected for the first oscillating code separately for every set of its
  neighbourhood. Now the first oscillating code is searched upwards from the last one found and
  doubles its step otherwise, a sign test is inferred where the same fc and nc already hold a
  stable set at a higher Q code or an unstable one at a lower one (the set the trim keeps is
  always simulated), and later passes look two Q and neutralizer codes and one frequency code
  either way. The sign test reads tank 1's impedance alone in 61 points around the point's
  centre, because both modes load tank 1 when the tanks match, and the response takes 4 MHz
  steps, which moved the ripple at the trimmed codes by 0.001 dB. A trim bench run at typical is
  now 37 responses and 13 sign tests, 1.75 minutes with the same codes (signoff sim,
  2026-12-21, beside two block decks).

Neutralizer slowed every macro run
  The first neutralizer was four units a direction (bit 2 as two), with two enable switches a
  side, 223 transistors and 32 rppd in all. A 40 ns transient of gustel2 took 78.6 s with it
  against 54.5 s with a behavioural stand-in in its place (2026-12-21, typical, run side by
  side), which would have put a two-pole ring-down near
  the 10-minute limit for one run. Bit 2 is now one unit at mult = 2 and each side has one
  switch, which with the tail off in power-down still leaves two off devices in every path. That
  is 155 transistors and 24 rppd, and the same transient takes 63.3 s. The LSB moved from 14.70
  to 14.42 uS and full scale to 100.95 uS at typical (gustel_neut block deck, 2026-12-21).

Ring-down floor run
  The ring-down bench measured its numerical floor with a third transient, the quiet run at a
  6 ps step, over the whole 212 ns, which is about 40% of a ring-down's time steps. To save CPU
  the floor run was then stopped at 62 ns, with the floor read between 40 and 60 ns only. That
  eased the check, because a floor that grows late in the run went unseen. The floor is now read
  over the whole 40 to 200 ns again, against a quiet run at a 10 ps step instead of 6 ps. The
  trapezoidal error grows with the square of the step, so the coarser run differs more from the
  8 ps quiet run, by about 1.3 times, and the floor comes out larger. At typical the largest
  one-pole floor between 40 and 200 ns is 1.5e-10 V against 6 ps, 2.0e-10 V against 10 ps and
  4.4e-10 V against 12 ps, each at the start of the window (one-pole trim at typical, then
  quiet transients at each step to 212 ns, 2026-12-22), and the two-pole's is 3.3e-10 V against
  6 ps and 9.4e-10 V against 12 ps. The 12 ps run was tried first. Its floor in the four
  mismatch samples at typical reached 1.5e-7 V, which left the 40 ns envelope only 150 times
  above it (`signoff sim signoff/gustel.toml ringdown --corner typical`, 2026-12-22), so the
  floor run takes 10 ps, and its floor in the same four samples is 2.2e-8 to 6.8e-8 V, which leaves
  the 40 ns envelope at least 335 times above it (the same command, 2026-12-22). It costs about 0.9 of a 6 ps run to 62 ns more, where the 6 ps run over
  the whole window would have cost 2.2 times more. All three runs now stop 1 ns after the 200 ns
  point, because the envelope there is taken over the period that ends at it, which saves about
  4% of each run.

Wake-up runs longer than needed
  The wake-up bench ran 305 ns and took the settled amplitude from 255 ns on. The slowest
  wake-up at any corner is under 40 ns, so the run now ends at 215 ns and the settled amplitude
  is the mean from 165 ns on. That saves about 17 CPU-minutes a CI run over both tops, and the
  one-pole's wake-up at typical is 26.8 ns either way (CI run of commit be304f3, and signoff sim
  of the shorter run, 2026-12-21).

Two-pole ring-downs past the bench time-out
  The clean-clone CI runs of commit d81cc93 (2026-12-22) ended in SIGNOFF FAIL for gustel2,
  because two and then four of its five ring-downs ran past the bench's 30-minute default. Each
  ring-down ran its pulse and quiet transients one after the other in one ngspice process, with
  the floor run beside them, and on a loaded machine one run took 19 to 28 minutes where the CI
  run of commit 941d8ea had taken 9 to 13 with the same first two transients. The pulse, quiet and
  floor transients now run each in its own process. The one-pole at typical reads the same ratio,
  1.9e-9, and floor, 2.0e-10 V, as the runs before the split (`signoff sim`, 2026-12-22), and the
  two-pole's ring-down and wake-up have a 60-minute time-out.
