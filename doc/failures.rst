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
