Design review findings
======================

The plan was reviewed once before any circuit was designed, by reading and hand calculation
against the requirements and the plan. The table keeps each finding, its fix in the design and
the test or run that covers it. "Covered" is written only where that test or run exists in the
project and was run; the last column names it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - high
     - A 1.4 mS base pair becomes 1.75 mS at fast_cold against 2.20 mS of coil loss. With the
       followers' negative input conductance, code 0 is already 34 to 50 MHz wide and the trim
       cannot widen the passband. The bank, input-pair and pull-up losses also break the code-63
       margin at slow_hot.
     - Every loss has a budget line. Base about 1.15 mS, LSB about 58 uS, code 63 about 4.8 mS,
       code 0 at least 75 MHz wide at fast_cold.
     - trim bench at every corner prints bw_code0_mhz and bw_code63_mhz (signoff run
       signoff/gustel.toml). Code 0 is 95 MHz wide at fast_cold and code 63 oscillates at
       slow_hot, so the trim has range at both ends.
   * - DR-2
     - high
     - An AC analysis shows a net negative conductance as a passband too, so an oscillating
       filter would report a good centre and bandwidth.
     - The trim reads the sign of the net conductance from the real part of the lp-ln
       impedance at the centre and rejects unstable codes, code 0 included. The trim bench
       prints osc_margin_codes.
     - tests/test_measure.py and tests/test_rlc.py test the sign test on stable and unstable
       resonators; the trim bench prints osc_margin_codes at every corner (8 to 10 codes); the
       ringdown row.
   * - DR-3
     - high
     - lp and ln stay at vdd in power-down, so each sink or tail with its gate at vss holds the
       supply alone. At ff and 85 C the follower sinks and base tail leak 1.2 to 2 uA.
     - Every vdd-to-vss path passes two off devices in power-down: a pd PMOS header in each
       follower drain, a pd-gated enable on every Q cell, series switches in the bias branches.
     - benches/powerdown.sp at fast_hot with every bit set and every bit clear (signoff run
       signoff/gustel.toml). Per-block leakage is printed only by each block's own self-check
       deck, not by the macro deck.
   * - DR-4
     - high
     - With the ibias pin opened in power-down, an ideal bench current source has nowhere to go
       and either shows in the supply current or dumps charge at wake-up.
     - The benches model the reference as a PMOS mirror on its own always-on supply, supply
       current is taken from vdd alone, and the power-down deck fails when the pin leaves the
       rails. The wake-up bench prints the tail overshoot.
     - benches/powerdown.sp fails when the ibias pin leaves the rails; benches/wakeup.py prints
       overshoot_pct from a replica on each bias line.
   * - DR-5
     - high
     - With the codes held, the net conductance moves about 17 uS/K. A filter trimmed at 27 C
       oscillates after about 30 K of cooling and is 130 to 170 MHz wide after 58 K of heating.
       No row sees this because every bench retrims at its own corner.
     - A recorded bench trims at typical, holds the codes and wakes at -20 C and 85 C at ss and
       ff, and the datasheet states the drift allowed between trims.
     - Covered, except the wake-up at 85 C, by ``make drift`` (benches/drift.py, outside CI, schematic blocks with the
       extracted Q array, 2026-12-21), recorded in
       doc/drift.md. A trim holds the 50 to 70 MHz window for 5 to 8 K and about 90 mV, and the
       held codes oscillate after about 40 K of cooling, which the wake-up transient at -20 C
       shows as a steady limit cycle. The datasheet gives the retrim rule. The wake-up at 85 C
       that the mitigation names was not run; there the held codes are 147 to 150 MHz wide and
       stable by the sign test. The design itself does not track temperature, so the finding
       stands as a limit of this revision.
   * - DR-6
     - medium
     - The ring-down envelope 20 ns after the pulse is about 32 uV, so at default tolerances the
       ratio at 200 ns is set by the simulator's error.
     - Pulse and quiet runs in one session on one time grid, vntol of 1 nV, and a measured
       numerical floor that fails the bench when the 40 ns envelope is under 100 times it.
     - benches/ringdown.py prints ratio and floor and exits with an error when the 40 ns
       envelope is under 100 times the floor.
   * - DR-7
     - medium
     - Gear integration at a 10 ps step adds about 40 uS of numerical loss, so a tank that does
       not decay reads a ring-down ratio of 0.12 and the wake-up amplitude reads low.
     - Trapezoidal integration with a step cap of 8 ps in every RF transient bench.
     - tests/test_rlc.py: an ideal Q = 40 resonator under the benches' settings holds amplitude
       within 0.2 dB of AC, frequency within 3 MHz and decay within 3%. Gear at 10 ps misses the
       amplitude by 1.9 dB and the decay by 4.3% on the same circuit (a one-off run of the same
       test with gear at 10 ps, not kept in the suite).
   * - DR-8
     - high
     - Bandwidth magnifies any error in the negative conductance four to five times, so a model
       fitted block by block misses the bank and input-pair losses by 20 to 50%.
     - The model takes its small-signal resonator from AC runs of the assembled resonator at each
       corner around the trimmed codes.
     - The model bench (benches/model.py) fits the core's loss and capacitance from the lp-ln
       admittance of the assembled core at fc-1 to fc+1 and qc-2 and qc+2, never at the
       trimmed pair, and the per-bit conductances from the Q array's own run over its 64 codes.
       tests/test_fit.py fits a synthetic resonator at those codes back to its known values.
       The model's bandwidth at the trimmed codes lies within 0.14 to 0.24% of the transistors'
       at every corner (model_bw in the CI run of commit 6fb2b19, 2026-12-21). The planted fault
       qarray_bits_swapped makes it 46.5% at typical and 40.6% at slow_cold in the same run.
   * - DR-9
     - medium
     - The bank closed only within 15 fF a side, leaving out the coil's series loss and the Q
       code's gate capacitance.
     - LSB MIM of 30 fF a side, about 310 MHz of range, a step of at most 12.5 MHz at the trimmed
       code, fixed MIM re-centred on the assembled macro.
     - trim bench prints fcode and freq_step_mhz at every corner (signoff run
       signoff/gustel.toml). The first bank gave 257 MHz of range rather than 310 MHz
       (doc/failures.rst). Its plates and switches were widened by 10% and the fixed MIM
       re-centred after the Q array's extraction. With the extracted array in the macro,
       2.44 GHz lies at codes 5 (slow_hot) to 27 (fast_cold) over the corners in the CI run of
       commit 68fa2d8 (2026-12-21), and at 5 to 27 over the crossings (doc/crossings.md), so
       four codes of room stay at both ends.
   * - DR-10
     - low
     - With the array at gm/Id near 12 the in-band P1dB lands near -33 dBm.
     - Cells at gm/Id near 9, and an input stage scaled to 0.75 so that less of the input
       reaches the tank (doc/failures.rst).
     - The model bench prints p1db_dbm at every corner. With the array alone it gave -31.2 to
       -29.9 dBm (CI run of commit 6fb2b19). With the scaled input stage it gives -28.6 to
       -27.5 dBm (CI run of commit be304f3, 2026-12-21), so the stretch row is met at every
       corner. One transistor transient at typical compresses 0.94 dB at the model's -28.38 dBm
       (make model-check, same circuits).
   * - DR-11
     - low
     - With both codes near their decision points, "repeat until neither code moves" can cycle
       forever.
     - At most four passes; a repeated pair takes the pair of its 2 x 2 neighbourhood with most
       margin to both rows.
     - tests/test_trim.py: a synthetic filter whose codes chase each other ends in three passes on
       the best pair of its neighbourhood.
   * - DR-12
     - low
     - Degenerated bits 1 and 0 at gm R of 1 and 3 grow less than plain units at fast_cold, so
       the step at every code 4k-1 to 4k is 1.5 LSB.
     - gm R at most 0.5 in bits 1 and 0, and a step budget of 10 MHz at any corner.
     - trim bench prints q_step_mhz, the largest bandwidth step next to the trimmed Q code, at
       every corner (signoff run signoff/gustel.toml); the locked step row and the project's
       step_min row hold every step of the extracted array between 15 and 89 uS at every corner
       over 8 mismatch samples (signoff run signoff/gustel_qarray.toml). The degeneration
       resistors of bits 1 and 0 were shortened by a fifth after the first extracted run missed
       the step row at slow_cold (doc/failures.rst).

A second review read the model, the CI budget and the vg_in loop against the whole design,
again by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-13
     - high
     - The vg_in driver's pull-up drain and its follower's source meet on vg_in inside
       gustel_bias, so no deck can place a probe inside the loop.
     - The follower's source and well come out on a pin of their own, vg_sense, which the macro
       top joins to vg_in.
     - benches/vgloop.sp puts Tian's probe between vg_sense and vg_in and prints the phase and
       gain margins at every corner (vg_loop_pm). Settled, the loop keeps 88.9 to 100 degrees
       (CI run of commit 6fb2b19, 2026-12-21).
   * - DR-14
     - high
     - A tanh limit taken from the tail current puts the knee twice too high, because Gq and Gin
       are differential conductances, and moves the model's P1dB by about 6 dB.
     - The limits are fitted from large-signal runs: the Q array at the trimmed code and the
       input pair are driven with a 2.44 GHz differential sine at two levels, and the limit is
       the one whose tanh describing function gives the same fundamental current.
     - The model bench prints both levels' compression and the spread of the two limits (about
       1% for the array at typical). The array's knee comes out at 0.31 V. tests/test_fit.py
       fits a synthetic tanh back to its limit. make model-check runs the macro at the model's
       P1dB at typical and finds 0.91 dB of compression against the model's 1 dB.
   * - DR-15
     - medium
     - CI took 47 to 55 minutes on about 230 CPU-minutes before the model bench, which adds
       about 50 with its fault. A ring-down run took 11.5 minutes alone and came within a few
       minutes of signoff's 30-minute run limit under load.
     - A budget of about 200 CPU-minutes for every sign-off run and no run over 10 minutes
       alone. The trim keeps one ngspice in pipe mode for the whole bench run, starts every
       operating point with gmin stepping and runs the lp-ln sign test only where the search
       reads it. The ring-down's floor run runs beside its pulse and quiet runs. The Q array's
       configuration simulates the reduced extraction, and each configuration gets its share of
       the cores. Operating points seeded from the run's first solution were tried and dropped
       (doc/failures.rst).
     - The README's bench table gives the runs per CI and the minutes per run. The clean-clone
       CI run of commit 2b10ed0 (2026-12-21) kept every row, corner, sample and fault and took
       24.3 minutes and 169 CPU-minutes. The longest run alone, a wake-up, takes 5 to 6 minutes.
   * - DR-16
     - medium
     - Two-tone products near a trimmed centre such as 2437.3 MHz leak into a 25 ns window, tones
       switched on ring the tank in the product's bin, and an intercept from output powers
       ignores the filter's different cuts of tones and product.
     - Every tone on a 40 MHz grid around 2440.000 MHz, 65 ns of settling before a 25 ns window,
       the P1dB reference from a transient 20 dB lower, the product referred to the input
       through the centre gain, and a 3 dB/dB slope check at least 20 dB above the floor.
     - gustel/records.py measures every record this way and tests/test_records.py holds it to a
       cubic with a known intercept, a tanh with a known 1 dB point and a cubic's known
       desensitisation within 0.1 dB. A fifth-order slope and a product at the floor must fail.
       The model bench prints each tone's offset from the model's centre.
   * - DR-17
     - medium
     - For about 25 ns after wake-up the gate resistors are bypassed and the boost is on, so the
       vg_in pole falls near the loop's unity gain.
     - The vgloop deck also runs the wake-up state. It found 27.9 degrees at slow_cold and 40.8
       at slow_hot, so a 40 k rppd and 0.2 pF cap_cmim in series now run from drvgate to vdd
       (doc/failures.rst).
     - benches/vgloop.sp with xgm.hold and xbias.wake forced low prints the wake-up state's
       margin beside the settled one: 63.5 to 93.2 degrees after the fix (CI run of commit
       6fb2b19, 2026-12-21). The wake-up bench settles within 34.2 ns at slow_cold in the same
       run.

Two-pole version
----------------

The two-pole plan (a second top, gustel2, with coupled coils and a neutralizer) had the same
kind of review before its circuits were designed. Its findings follow, with the fix and the
run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-18
     - high
     - In a coupled pair the bandwidth follows the coupling k, and one Q code moves it by about
       1 MHz. A trim that raised the Q code towards 60 MHz at k = 0.02 would climb until the
       sign test stopped it, with 2 dB of ripple and under 3 codes of margin.
     - gustel_coil2 takes k = 0.018, chosen once at typical. The trim sets the Q code for the
       least ripple over the centre +-20 MHz, and the bandwidth is judged as a row.
     - benches/trim2.py at every corner prints bw_mhz, ripple_db and osc_margin_codes against
       their rows in signoff/gustel2.toml. In the CI run of commit
       941d8ea (2026-12-21) the bandwidth is 59.2 to 60.8 MHz at every corner and over 8 samples,
       the ripple 0.44 to 0.61 dB, and the trimmed code lies 4 to 6 codes below the first
       oscillating code.
   * - DR-19
     - high
     - With fc picked once at qc 0, the Q code near the top of its range at slow_hot and the
       neutralizer's capacitance move the centre by up to 11 MHz, and the centre row fails.
     - Every pass sets qc, then nc, then fc. The trim stops when no code moves, after at most
       four passes, and a repeated set takes the set of its 2 x 2 x 2 neighbourhood with most
       margin to the centre, ripple and oscillation rows (gustel/trim2.py).
     - tests/test_trim2.py runs a three-code trim that cycles and checks the set it settles on
       against margins worked out by hand. The trim bench at slow_hot and fast_cold prints the
       centre: 2435.8 MHz at
       slow_hot (qc 37) and 2444.2 MHz at fast_cold in the CI run of commit 941d8ea, and no
       corner's trim cycled.
   * - DR-20
     - high
     - A fault that reverses the whole neutralizer is the other polarity bit, which the trim
       searches, so the trim would undo it and the fault would not be caught.
     - The planted fault swaps coil 2's pins on the tank-2 to tank-1 cells only, which makes
       the coupling non-reciprocal, and it must fail the ripple row.
     - tests/faults/gustel2_coil2_swapped.patch in signoff/gustel2.toml, aimed at
       ripple_corners. In the CI run of commit 941d8ea the trims on the
       faulty copy end at 0.96 to 1.28 dB of ripple, over the 1 dB limit at typical, slow_hot and
       fast_hot, so the fault is caught. The margin is thin, because the trim walks the Q code
       down to a 65 to 74 MHz passband where the tilt weighs less.
   * - DR-21
     - medium
     - Doubling the arrays and banks and adding dummies and the neutralizer gives 1.25 to 1.45
       uA of power-down current on paper, over the 1 uA row.
     - A budget from the one-pole's measured current, two off devices in every new path (the
       neutralizer's enable switch and tail, the off twin of the input stage over a second off
       device), and a deck at the leakiest codes with nc at full magnitude in both polarities.
     - benches/powerdown2.sp at fast_hot with fc 31, qc 63 and nc 15, then nc 7, then every bit
       clear. 0.451 uA with every bit clear and 0.447 uA
       with nc 15 or nc 7 (CI run of commit 941d8ea), against the 1 uA row and the plan's
       line-by-line 0.55 uA.
   * - DR-22
     - medium
     - A dummy input pair biased from the shared vg_in doubles the vg_in loop's load to about
       4.4 pF and costs about 18 degrees of the waking state's phase margin.
     - The balancing load on tank 2 is the input stage's cascodes and pair held off, with an
       rppd across the tank for the working cascodes' output conductance, so vg_in carries the
       one gate network it was compensated for.
     - tests/test_tops.py holds that only the bias block, the input stage and its wire load
       touch vg_in in both tops, and signoff/gustel2.toml runs benches/vgloop.sp, the loop with
       that load, at every corner. Phase margins are 63.5 to 100.0 degrees,
       settled and waking (CI run of commit 941d8ea).

   * - DR-23
     - high
     - A shaped Q bias of the form a I_ptat - b I_ref, fitted at typical resistors, leaves the
       array about 316 uS short at slow_cold and 237 uS at fast_hot, because the PTAT term
       follows the rppd corner and the reference does not. A straight line through 27 C also
       misses the convex need (0.65 times the current at -20 C, 1.6 times at 85 C) by about
       125 uS at each end, and the budget counted from 60 MHz although the ff trim lands at
       56.7 MHz and the two-pole's trims ripple 0.5 to 0.6 dB.
     - Both shaping terms referred to rppd, a curvature term, budgets from each top's worst trim
       point, and held rows for both tops: centre, bandwidth and oscillation margin at every
       corner, and the two-pole's ripple.
     - The held bench in signoff/gustel.toml and signoff/gustel2.toml at every corner
       (signoff/gustel_held.limits.toml, signoff/gustel2_held.limits.toml), and the bias block
       deck's line current at -20, 27 and 85 C and rppd 234, 260 and 286 ohm/sq. Attempt 1's
       translinear generator kept its shape within 0.625 to 0.671 and 1.53 to 1.68 over process
       and rppd, but its level went as R^-3.5. Three attempts are recorded in
       doc/failures.rst and none landed, so the released circuit keeps the fixed line and the
       held bandwidth and oscillation-margin rows stay in signoff/pending. In the clean-clone CI run
       of commit 11dc912 (2026-12-22) the held bandwidth is 4.2 to 159.1 MHz on the one-pole and
       57.4 to 98.1 MHz on the two-pole, as in the runs of d81cc93 and ab3fe5f.
   * - DR-24
     - high
     - At slow_hot and 1.08 V the Q array's unit tail sits about 80 mV above its saturation edge
       at today's current and below it at 1.6 times, so the cells lose the conductance that the
       shaping adds at the corner that needs it most.
     - The cells that carry the hot current are widened (tails and enable switches), redrawn and
       re-extracted, with the locked step row held under the shaped line, and the held bench
       prints the tail margin.
     - Attempt 1 widened every cell: 72 mV at 1.6 times at slow_hot, but the step rows failed
       under the shaped line (Q array configuration, commit 7e3d14d). Attempt 2 widened the base
       cells alone: 69 mV at 2.6 times, and its configuration ended SIGNOFF PASS (commit
       93c80db). Neither landed with its generator. The held bench prints tail_margin_mv on the
       released array at its fixed line: 83.8 mV at slow_hot in the same CI run.
   * - DR-27
     - high
     - The benches first planned for this step (a held ring-down on both tops, the detector's
       macro transients, the calibration loop, the drawn blocks' transients) add about
       140 CPU-minutes to the 203 that CI used, which a 2-core machine cannot finish within
       120 minutes.
     - Only the held bench, AC analyses and one operating point, enters CI. The held wake-up
       transient at -20 C stays in `make drift` for both tops, and every new bench is costed in
       the README's table of runs before it lands.
     - The README's table of runs per CI, with the held bench at 0.6 to 0.9 minutes a run on the
       one-pole and 1.3 to 2.0 on the two-pole. The clean-clone CI run of commit 11dc912 took
       38.9 minutes and 247.6 CPU-minutes, and that of ab3fe5f 37.4 and 235.5, so the budget of
       about 200 is not held (README, "Sign-off time").

Also checked and found sound in that review: the coils' mutual admittance and the neutralizing
need of about 40 to 65 uS, which the neutralizer's range covers (the gustel_coil2 block deck reads
-94.9 + j373.6 uS at typical, and the trims use 32 to 65 uS), the tank-match budget, and about
34 dB of rejection at 200 MHz near k = 0.018.
