* gustel_bias: tail bias lines and input gate bias for the Gustel filter
.subckt gustel_bias ibias pd bn_gm bn_q bn_t bn_buf vg_in vg_sense vdd vss

* power-down inverter
* Two stacked pull-ups keep two off devices between vdd and vss while pd is high.
xinvp1 invmid pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvp2 pdb pd invmid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reference input
* The switch sits under the diode because a drain-side NMOS switch has almost
* no overdrive at 0.5 V on the pin and 1.08 V on its gate.
* 20 uA diode, 1u long so nref settles within about 2 ns of pd falling
xref ibias nref refsource vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* wide so its 2 mV at 20 uA costs under 1 % against the sinks
xrefsw refsource pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* Diode connection through a transmission gate, open in power-down so the
* clamp can hold nref at vss. It carries only gate charge, and both halves are
* needed because neither has much overdrive at 0.5 V. Both are long, and the
* NMOS half narrow, to cut the pin leakage in power-down.
xrefgaten ibias pdb nref vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrefgatep ibias pd nref vdd sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* PMOS master, 40 uA
* 40 uA rather than 20 so pg slews from vdd in a few ns at wake-up
* 10 mV drop at 40 uA
xmastersw mastertop pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* two 5u fingers, 4 uA/um, the unit of every PMOS mirror here
xmaster mastermid pg mastertop vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmastercas pg pc mastermid vdd sg13_lv_pmos w=10u l=0.3u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* pg rests at vdd in power-down, so the sink takes a series switch too
* 8u, a few mV at 40 uA
xmastersinksw pg pdb mastersink vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* two fingers of the reference
xmastersink mastersink nref vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* PMOS cascode gate, 10 uA
* pc rests at vss in power-down, so this branch takes two switches.
* 4u is plenty at 10 uA
xcassw castop pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcassw2 castop2 pd castop vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* narrow and long, sets pc about 1 V below vdd for 0.34 V across the mirror units
xcasdiode pc pc castop2 vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1/2 of the reference
xcassink pc nref vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.3 pF holds pc while the cascode sources jump at wake-up
xcasdecap vdd pc cap_cmim w=14u l=14u

* bn_gm line, 40 uA
xgmsw gmtop pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* two 5u fingers, 40 uA
xgmmirror gmmid pg gmtop vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xgmcas bn_gm pc gmmid vdd sg13_lv_pmos w=10u l=0.3u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* 4.7u at 40 uA matches wide tail fingers at 10 uA/um, narrow fingers run light
xgmdiode bn_gm bn_gm vss vss sg13_lv_nmos w=4.7u l=0.5u ng=1 ad=1.598p as=1.598p pd=10.08u ps=10.08u

* bn_q line, 80 uA
* The array hangs about 220 um of tails on this line, so it gets twice the
* current of the others to settle within 20 ns of pd falling.
* same switch density as the 40 uA branches
xqsw qtop pd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* four 5u fingers, 80 uA
xqmirror qmid pg qtop vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xqcas bn_q pc qmid vdd sg13_lv_pmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* two fingers of the bn_gm line diode
xqdiode bn_q bn_q vss vss sg13_lv_nmos w=9.4u l=0.5u ng=2 ad=1.786p as=3.196p pd=10.16u ps=20.16u

* bn_t line, 88 uA a base unit tail at 27 C, shaped in temperature
* The base units' tails need about 0.31 of their 27 C current at -20 C and 2.55 times at 85 C.
* The line is a PTAT current less a threshold current, I = (a dVgs - b Vgs)/R, both over rppd,
* so the resistor corner scales the level and leaves I(T)/I(27 C) alone. The two meet on the
* line diode, which turns off when the threshold term wins, so the line clips at zero.

* generator switches
* one wide pd switch on top of every generator PMOS, its few mV common to all copies
xtgentopsw tgentop pd vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=9.2p pd=43.8u ps=53.4u
* foot of the PTAT core and the threshold loop
xtfootsw tfoot pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* PTAT core, 5 uA a side
* PMOS units 2u by 1u at 2.5 uA/um, strong inversion so every copy tracks; each sits under a
* cascode on pc so the copies see the same drain voltage at any supply.
xptatp ptatpmid ptatp tgentop vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xptatpcas ptatleft pc ptatpmid vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xptatpd ptatdmid ptatp tgentop vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xptatpdcas ptatp pc ptatdmid vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* eight 5u fingers, 0.13 uA/um keeps the pair in weak inversion at ff and 85 C
xptatn1 ptatleft ptatleft tfoot vss sg13_lv_nmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
* four times xptatn1, dVgs about n Vt ln 4
xptatn4 ptatwidemid ptatleft ptatres vss sg13_lv_nmos w=160u l=0.5u ng=32 ad=27.2p as=28.9p pd=170.88u ps=181.56u
* The wide device's drain would follow vdd through pc. Its cascode sits on bn_gm, which holds
* that drain near ptatleft, because a weak-inversion unit gains about 1% per 10 mV of drain.
xptatncas ptatp bn_gm ptatwidemid vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=4.25p pd=21.36u ps=26.7u
* 40 squares, 10.4 k, 5 uA
xptatres ptatres tfoot vss rppd w=0.5u l=20u b=0

* start-up
* A long pull-up lifts kick while the core is off, and xkick draws a few uA from the PMOS
* gates. kick is released by tdrive, which only rises once the PMOS side conducts. Sensing the
* core's own NMOS diode kept the kick on in the settled state.
* two in series, long, under 1 uA and two off devices in power-down
xkickup ptkicktop pd vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkickup2 ptkick pd ptkicktop vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* strong against the pull-up once tdrive is up
xkicksense ptkick tdrive tfoot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* long, about 15 uA from the PMOS gates
xkick ptatp ptkick tfoot vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* threshold loop, I_n = Vgs(xthreshold)/R
* xthreshold carries one PTAT copy; xfollow closes the loop and takes I_n from the line diode.
xtfeed tfeedmid ptatp tgentop vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtfeedcas tdrive pc tfeedmid vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* two 5u fingers, weak inversion, so its Vgs falls fast with temperature
xthreshold tdrive tgate tfoot vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=2.55p pd=11.36u ps=17.04u
* wide and short, it works with under 0.1 V from the line at -20 C
xfollow bn_t tdrive tgate vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
* 6 squares, sets b
xthresres tgate tfoot vss rppd w=0.5u l=3u b=0

* PTAT copy into the line, sets a
xtout toutmid ptatp tgentop vdd sg13_lv_pmos w=128u l=1u ng=64 ad=21.76p as=22.1p pd=171.36u ps=172.72u
xtoutcas bn_t pc toutmid vdd sg13_lv_pmos w=128u l=0.3u ng=64 ad=21.76p as=22.1p pd=171.36u ps=172.72u
* line diode, one base unit tail: three 10.4u fingers at L = 0.5u
xtdiode bn_t bn_t vss vss sg13_lv_nmos w=31.2u l=0.5u ng=3 ad=5.3p as=7.07p pd=32.96u ps=43.36u

* bn_buf line, 40 uA
xbufsw buftop pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* two 5u fingers, 40 uA
xbufmirror bufmid pg buftop vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xbufcas bn_buf pc bufmid vdd sg13_lv_pmos w=10u l=0.3u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xbufdiode bn_buf bn_buf vss vss sg13_lv_nmos w=4.7u l=0.5u ng=1 ad=1.598p as=1.598p pd=10.08u ps=10.08u

* input gate target, 20 uA
* A replica of the input device on a resistor puts vgtarget one pair Vgs above
* 15 uA x 18 k = 0.27 V, where the gm tail drain should sit.
* half the 40 uA switch
xvgsw vgtop pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* one 5u finger, 20 uA
xvgmirror vgmid pg vgtop vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xvgcas vgtarget pc vgmid vdd sg13_lv_pmos w=5u l=0.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* 15 uA in 1.5u, the density of the 30u input device at 0.3 mA
xvgreplica vgtarget vgtarget vgsource vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 66.8 squares, 18 k, trimmed for the same vgtarget as a 3u replica at 30 uA
xvgres vgsource vss vss rppd w=0.5u l=33.4u b=0
* 5 uA level shift, same density as the follower input below
* Its well sits on its source to keep vgshift above the sink saturation edge.
xshift vgtarget vgshift vgshift vgtarget sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 1/4 of the reference
xshiftsink vgshift nref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vg_in driver, 10 uA
* A flipped voltage follower copies vgtarget onto vg_in. Its pull-up is not
* limited by the bias current, so the input coupling caps charge several times
* faster than from a plain bias branch.
* The pd switches sit between the pull-up and vg_in. With them above it, the
* pull-up source jumped from vss to vdd at wake-up and kicked drvgate up
* through the gate capacitance, which starved the pull-up for several ns.
* The follower's source and well come out on vg_sense, which the macro top joins to vg_in, so a
* testbench can break the loop between the two pins.
* pull-up, small so its gate sits low and the follower input stays saturated
xdrvup drvtop drvgate vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* wide for the boost current below
xdrvsw drvtop2 pd drvtop vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xdrvsw2 vg_in pd drvtop2 vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
* follower input, 2x the level shift device, well on its source as well
xdrvfollow drvgate vgshift vg_sense vg_sense sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 1/2 of the reference
xdrvsink drvgate nref vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vg_in loop compensation
* While the gate resistors are bypassed at wake-up, the 2.2 pF of input gates puts the vg_in
* pole near the loop's unity gain. A series RC from drvgate to vdd cuts the follower's gain
* above its 20 MHz zero, and the loop keeps over 60 degrees of phase margin in both states at
* every corner (benches/vgloop.sp).
* 40 k, the best margin with 0.2 pF (20 k and 80 k keep 51 and 57 degrees at slow_cold)
xcompres drvgate compmid vss rppd w=0.5u l=77u b=0
* 0.2 pF, no larger because the follower must charge it as drvgate rises, which lifts vg_in
* over its target at wake-up
xcompcap compmid vdd cap_cmim w=11.5u l=11.5u

* vg_in wake-up boost
* While the gm block bypasses its 5 k gate resistors, vg_in carries the whole
* 2.2 pF of both input gates. A second pull-up on drvgate joins xdrvup for the
* first 10 ns or so, and its switch gate follows pdb through an 8 ns RC, so the
* boost fades out instead of stepping and the follower keeps vg_in on target.
* 40 k
xwakeres pdb wake vss rppd w=0.5u l=77u b=0
* 0.2 pF
xwakecap wake vss cap_cmim w=11.5u l=11.5u
* wide, only a small drop at the boost current
xboostsw boosttop wake vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
* short, about 0.5 mA into the gates with a light load on drvgate
xboost drvtop drvgate boosttop vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* power-down clamps
xclampref nref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclamppc pc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampgm bn_gm pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampq bn_q pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampbuf bn_buf pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclamptarget vgtarget pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampshift vgshift pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampvg vg_in pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclamppg pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampdrv drvgate pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampt bn_t pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampptatp ptatp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampptatleft ptatleft pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampkick ptkick pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xclamptdrive tdrive pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends gustel_bias
