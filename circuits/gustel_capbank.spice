* gustel_capbank: 5-bit switched MIM bank on the tank nodes
.subckt gustel_capbank lp ln fc4 fc3 fc2 fc1 fc0 pd vdd vss

* fixed capacitance, re-centred at macro assembly
* 1.82 pF a side as four 454 fF plates, which share the 55 mohm contact
* resistance of the MIM model and keep its loss at 6 uS differential
xcfixp lp vss cap_cmim w=17.40u l=17.40u m=4
xcfixn ln vss cap_cmim w=17.40u l=17.40u m=4

* power-down inverse
* doubled so that two are off in either state
xpdbp1 pdb_s1 pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpdbp2 pdb pd pdb_s1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpdbn2 pdb pd pdb_s2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpdbn1 pdb_s2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Each bit drives the lp and ln switches from one gate node and one pull-up
* node. Keep them single nodes in layout, because the differential swing
* cancels there and the drivers then add no loss.
*
* The pull-ups hang from lp and ln rather than from vdd. Seen through the
* plate they lose about a sixth of what the same pull-up to vdd would, and
* they still hold an off drain at the tank bias.
*
* Switch widths follow the plates, except that bits 0 to 2 are narrowed to
* make up for their fixed drain parasitics, so every bit adds a binary
* share of the capacitance step.

* bit 4
* clear4 = not (fc4 or pd)
xclear4p1 clear4_s1 pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear4p2 clear4_s2 pd clear4_s1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear4p3 clear4 fc4 clear4_s2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear4n1 clear4 fc4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclear4n2 clear4 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* gate4 = fc4 and not pd, 3 um stack charges 2 x 431 um of gate in about 15 ns
xgate4p1 gate4_s1 pd vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xgate4p2 gate4_s2 pd gate4_s1 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xgate4p3 gate4 clear4 gate4_s2 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xgate4n1 gate4 clear4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgate4n2 gate4 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pullupb4 = fc4 or pd
xpullup4p1 pullupb4 clear4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpullup4p2 pullupb4 pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpullup4n1 pullupb4 clear4 pullupb4_s vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpullup4n2 pullupb4_s pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 525 fF plate
xcap4p lp drainp4 cap_cmim w=18.71u l=18.71u
xcap4n ln drainn4 cap_cmim w=18.71u l=18.71u
* 98 x 4.40 um, about 1.6 ohm against 124 ohm of reactance
* sets the 0.1 mS bank loss at code 31
xsw4p drainp4 gate4 vss vss sg13_lv_nmos w=431.2u l=0.13u ng=98 ad=81.93p as=83.25p pd=472.2u ps=481.6u
xsw4n drainn4 gate4 vss vss sg13_lv_nmos w=431.2u l=0.13u ng=98 ad=81.93p as=83.25p pd=472.2u ps=481.6u
* 0.6/0.3 um lifts the drain in 29 ns
xpu4p drainp4 pullupb4 lp vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpu4n drainn4 pullupb4 ln vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* bit 3
* clear3 = not (fc3 or pd)
xclear3p1 clear3_s1 pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear3p2 clear3_s2 pd clear3_s1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear3p3 clear3 fc3 clear3_s2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear3n1 clear3 fc3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclear3n2 clear3 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* gate3 = fc3 and not pd, 1.5 um stack charges 2 x 215 um of gate in about 15 ns
xgate3p1 gate3_s1 pd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xgate3p2 gate3_s2 pd gate3_s1 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xgate3p3 gate3 clear3 gate3_s2 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xgate3n1 gate3 clear3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgate3n2 gate3 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pullupb3 = fc3 or pd
xpullup3p1 pullupb3 clear3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpullup3p2 pullupb3 pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpullup3n1 pullupb3 clear3 pullupb3_s vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpullup3n2 pullupb3_s pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 262 fF plate
xcap3p lp drainp3 cap_cmim w=13.21u l=13.21u
xcap3n ln drainn3 cap_cmim w=13.21u l=13.21u
* 48 x 4.48 um, about 3.3 ohm against 249 ohm of reactance
xsw3p drainp3 gate3 vss vss sg13_lv_nmos w=214.9u l=0.13u ng=48 ad=40.83p as=42.17p pd=235u ps=244.6u
xsw3n drainn3 gate3 vss vss sg13_lv_nmos w=214.9u l=0.13u ng=48 ad=40.83p as=42.17p pd=235u ps=244.6u
* 0.3/0.3 um lifts the drain in 27 ns
xpu3p drainp3 pullupb3 lp vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpu3n drainn3 pullupb3 ln vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 2
* clear2 = not (fc2 or pd)
xclear2p1 clear2_s1 pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear2p2 clear2_s2 pd clear2_s1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear2p3 clear2 fc2 clear2_s2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear2n1 clear2 fc2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclear2n2 clear2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* gate2 = fc2 and not pd
xgate2p1 gate2_s1 pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate2p2 gate2_s2 pd gate2_s1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate2p3 gate2 clear2 gate2_s2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate2n1 gate2 clear2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgate2n2 gate2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pullupb2 = fc2 or pd
xpullup2p1 pullupb2 clear2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpullup2p2 pullupb2 pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpullup2n1 pullupb2 clear2 pullupb2_s vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpullup2n2 pullupb2_s pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 130 fF plate
xcap2p lp drainp2 cap_cmim w=9.32u l=9.32u
xcap2n ln drainn2 cap_cmim w=9.32u l=9.32u
* 24 x 4.29 um, about 6.8 ohm against 502 ohm of reactance
xsw2p drainp2 gate2 vss vss sg13_lv_nmos w=103u l=0.13u ng=24 ad=19.56p as=20.85p pd=113u ps=122.2u
xsw2n drainn2 gate2 vss vss sg13_lv_nmos w=103u l=0.13u ng=24 ad=19.56p as=20.85p pd=113u ps=122.2u
* 0.3/0.4 um lifts the drain in 17 ns
xpu2p drainp2 pullupb2 lp vdd sg13_lv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpu2n drainn2 pullupb2 ln vdd sg13_lv_pmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 1
* clear1 = not (fc1 or pd)
xclear1p1 clear1_s1 pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear1p2 clear1_s2 pd clear1_s1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear1p3 clear1 fc1 clear1_s2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear1n1 clear1 fc1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclear1n2 clear1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* gate1 = fc1 and not pd
xgate1p1 gate1_s1 pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate1p2 gate1_s2 pd gate1_s1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate1p3 gate1 clear1 gate1_s2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate1n1 gate1 clear1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgate1n2 gate1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pullupb1 = fc1 or pd
xpullup1p1 pullupb1 clear1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpullup1p2 pullupb1 pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpullup1n1 pullupb1 clear1 pullupb1_s vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpullup1n2 pullupb1_s pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 65 fF plate
xcap1p lp drainp1 cap_cmim w=6.58u l=6.58u
xcap1n ln drainn1 cap_cmim w=6.58u l=6.58u
* 10 x 4.53 um, about 15.5 ohm against 1003 ohm of reactance
xsw1p drainp1 gate1 vss vss sg13_lv_nmos w=45.32u l=0.13u ng=10 ad=8.611p as=9.97p pd=49.5u ps=59.22u
xsw1n drainn1 gate1 vss vss sg13_lv_nmos w=45.32u l=0.13u ng=10 ad=8.611p as=9.97p pd=49.5u ps=59.22u
* 0.3/0.6 um lifts the drain in 12 ns
xpu1p drainp1 pullupb1 lp vdd sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpu1n drainn1 pullupb1 ln vdd sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 0
* clear0 = not (fc0 or pd)
xclear0p1 clear0_s1 pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear0p2 clear0_s2 pd clear0_s1 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear0p3 clear0 fc0 clear0_s2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclear0n1 clear0 fc0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclear0n2 clear0 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* gate0 = fc0 and not pd
xgate0p1 gate0_s1 pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate0p2 gate0_s2 pd gate0_s1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate0p3 gate0 clear0 gate0_s2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgate0n1 gate0 clear0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgate0n2 gate0 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pullupb0 = fc0 or pd
xpullup0p1 pullupb0 clear0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpullup0p2 pullupb0 pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpullup0n1 pullupb0 clear0 pullupb0_s vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpullup0n2 pullupb0_s pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 32 fF plate
xcap0p lp drainp0 cap_cmim w=4.64u l=4.64u
xcap0n ln drainn0 cap_cmim w=4.64u l=4.64u
* 4 x 4.52 um, about 39 ohm against 2038 ohm of reactance
xsw0p drainp0 gate0 vss vss sg13_lv_nmos w=18.08u l=0.13u ng=4 ad=3.436p as=4.792p pd=19.76u ps=29.46u
xsw0n drainn0 gate0 vss vss sg13_lv_nmos w=18.08u l=0.13u ng=4 ad=3.436p as=4.792p pd=19.76u ps=29.46u
* 0.3/0.6 um lifts the drain in 6 ns
xpu0p drainp0 pullupb0 lp vdd sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpu0n drainn0 pullupb0 ln vdd sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends gustel_capbank
