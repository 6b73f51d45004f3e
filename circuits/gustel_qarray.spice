* gustel_qarray: Q-enhancement array of switched cross-coupled NMOS pairs

* The bits run from bn_q, a fixed line at 10 uA/um: every tail is one finger of
* about 10 um or less, like the bias diode. The kit's narrow-width effect makes
* narrow fingers carry less than 10 uA/um (about 8 uA/um at 4 um), so the small
* tails are sized up to match. The base runs from bn_t, the line shaped in
* temperature, at 2.82 uA/um at 27 C on 10.4 um fingers at L = 0.5 um (29.3 uA a
* finger, 88 uA a unit), and 2.6 times that at 85 C.

* unit cell
.subckt gustel_qarray_unit lp ln en bn_q vdd vss
* gm/Id about 9.4 at 53 uA, shortest L keeps Cgs low
xpairp lp ln cs vss sg13_lv_nmos w=2.3u l=0.13u ng=2 ad=0.437p as=0.782p pd=3.06u ps=5.96u
* matched to xpairp
xpairn ln lp cs vss sg13_lv_nmos w=2.3u l=0.13u ng=2 ad=0.437p as=0.782p pd=3.06u ps=5.96u
* 10 uA/um line, 104 uA tail
xtail tail bn_q vss vss sg13_lv_nmos w=10.4u l=0.5u ad=3.536p as=3.536p pd=21.48u ps=21.48u
* upper half of the enable stack, 100 mV drop for both
xswitcha cs en mid vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
* lower half of the enable stack
xswitchb mid en tail vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
* weak, only holds cs at vdd when disabled
xpullup cs en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends

* base unit cell, same pair, tail and switches for 230 uA at 85 C
.subckt gustel_qarray_base_unit lp ln en bn_t vdd vss
* matched to the bit units' pair
xpairp lp ln cs vss sg13_lv_nmos w=2.3u l=0.13u ng=2 ad=0.437p as=0.782p pd=3.06u ps=5.96u
* matched to xpairp
xpairn ln lp cs vss sg13_lv_nmos w=2.3u l=0.13u ng=2 ad=0.437p as=0.782p pd=3.06u ps=5.96u
* three 10.4 um fingers, 2.82 uA/um at 27 C; 69 mV over the edge at 2.6 times, slow_hot
xtail tail bn_t vss vss sg13_lv_nmos w=31.2u l=0.5u ng=3 ad=7.488p as=7.488p pd=43.04u ps=43.04u
* upper half of the enable stack, three 6 um fingers, 47 mV for both at 2.6 times
xswitcha cs en mid vss sg13_lv_nmos w=18u l=0.13u ng=3 ad=4.32p as=4.32p pd=25.44u ps=25.44u
* lower half of the enable stack
xswitchb mid en tail vss sg13_lv_nmos w=18u l=0.13u ng=3 ad=4.32p as=4.32p pd=25.44u ps=25.44u
* weak, only holds cs at vdd when disabled
xpullup cs en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends

* base pair, five unit cells as drawn, each with its own mismatch
.subckt gustel_qarray_base lp ln en bn_t vdd vss
xunit0 lp ln en bn_t vdd vss gustel_qarray_base_unit
xunit1 lp ln en bn_t vdd vss gustel_qarray_base_unit
xunit2 lp ln en bn_t vdd vss gustel_qarray_base_unit
xunit3 lp ln en bn_t vdd vss gustel_qarray_base_unit
xunit4 lp ln en bn_t vdd vss gustel_qarray_base_unit
.ends

* half-unit cell, degenerated
.subckt gustel_qarray_half lp ln en bn_q vdd vss
* unit density, 33 uA and gm about 310 uS
xpairp lp ln sp vss sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* matched to xpairp
xpairn ln lp sn vss sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* 1.16 kohm, gm*R about 0.35; more leaves bit 1 light at slow_cold
xdegen sp sn vss rppd w=0.5u l=2.0u b=0
* 33 uA, narrow finger
xtailp tailp bn_q vss vss sg13_lv_nmos w=4.15u l=0.5u ad=1.411p as=1.411p pd=8.98u ps=8.98u
* matched to xtailp
xtailn tailn bn_q vss vss sg13_lv_nmos w=4.15u l=0.5u ad=1.411p as=1.411p pd=8.98u ps=8.98u
* unit switch density
xswitchpa sp en midp vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* lower half of the stack
xswitchpb midp en tailp vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* unit switch density
xswitchna sn en midn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* lower half of the stack
xswitchnb midn en tailn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* minimum, holds sp at vdd when disabled
xpullupp sp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum, holds sn at vdd when disabled
xpullupn sn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends

* quarter-unit cell, degenerated
.subckt gustel_qarray_quarter lp ln en bn_q vdd vss
* unit density, 17 uA and gm about 155 uS
xpairp lp ln sp vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
* matched to xpairp
xpairn ln lp sn vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
* 2.46 kohm, gm*R about 0.37; more leaves bit 0 light at slow_cold
xdegen sp sn vss rppd w=0.5u l=4.5u b=0
* 17 uA, narrow finger
xtailp tailp bn_q vss vss sg13_lv_nmos w=2.35u l=0.5u ad=0.799p as=0.799p pd=5.38u ps=5.38u
* matched to xtailp
xtailn tailn bn_q vss vss sg13_lv_nmos w=2.35u l=0.5u ad=0.799p as=0.799p pd=5.38u ps=5.38u
* unit switch density
xswitchpa sp en midp vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* lower half of the stack
xswitchpb midp en tailp vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* unit switch density
xswitchna sn en midn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* lower half of the stack
xswitchnb midn en tailn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* minimum, holds sp at vdd when disabled
xpullupp sp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum, holds sn at vdd when disabled
xpullupn sn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends

* bit enable, en = qc and not pd
.subckt gustel_qarray_enable qc en pd vdl vdd vss
* minimum inverter
xinvp qcb qc vdl vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* minimum inverter
xinvn qcb qc vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* NOR pull-up, 1 um to charge up to eight switch gates within a few ns
xnorpd mid pd vdl vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* NOR pull-up, series with xnorpd
xnorpq en qcb mid vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* minimum pull-down
xnornd en pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum pull-down
xnornq en qcb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends

.subckt gustel_qarray lp ln qc5 qc4 qc3 qc2 qc1 qc0 bn_q bn_t pd vdd vss

* logic supply header
* The header opens in power-down, so the qc inverters, which pd does not
* reach otherwise, still see a pd-controlled off device towards vdd.
* 2 um, feeds seven small gates
xheader vdl pd vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* base enable
* 1 um to charge the base switch gates
xenbasep enbase pd vdl vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* near minimum
xenbasen enbase pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit enables
xen5 qc5 en5 pd vdl vdd vss gustel_qarray_enable
xen4 qc4 en4 pd vdl vdd vss gustel_qarray_enable
xen3 qc3 en3 pd vdl vdd vss gustel_qarray_enable
xen2 qc2 en2 pd vdl vdd vss gustel_qarray_enable
xen1 qc1 en1 pd vdl vdd vss gustel_qarray_enable
xen0 qc0 en0 pd vdl vdd vss gustel_qarray_enable

* base pair
xbase lp ln enbase bn_t vdd vss gustel_qarray_base

* bits 5 to 2
* Units are placed one by one so that each draws its own mismatch.
xbit5_0 lp ln en5 bn_q vdd vss gustel_qarray_unit
xbit5_1 lp ln en5 bn_q vdd vss gustel_qarray_unit
xbit5_2 lp ln en5 bn_q vdd vss gustel_qarray_unit
xbit5_3 lp ln en5 bn_q vdd vss gustel_qarray_unit
xbit5_4 lp ln en5 bn_q vdd vss gustel_qarray_unit
xbit5_5 lp ln en5 bn_q vdd vss gustel_qarray_unit
xbit5_6 lp ln en5 bn_q vdd vss gustel_qarray_unit
xbit5_7 lp ln en5 bn_q vdd vss gustel_qarray_unit
xbit4_0 lp ln en4 bn_q vdd vss gustel_qarray_unit
xbit4_1 lp ln en4 bn_q vdd vss gustel_qarray_unit
xbit4_2 lp ln en4 bn_q vdd vss gustel_qarray_unit
xbit4_3 lp ln en4 bn_q vdd vss gustel_qarray_unit
xbit3_0 lp ln en3 bn_q vdd vss gustel_qarray_unit
xbit3_1 lp ln en3 bn_q vdd vss gustel_qarray_unit
xbit2_0 lp ln en2 bn_q vdd vss gustel_qarray_unit

* bits 1 and 0
xbit1 lp ln en1 bn_q vdd vss gustel_qarray_half
xbit0 lp ln en0 bn_q vdd vss gustel_qarray_quarter

.ends
