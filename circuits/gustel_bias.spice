* gustel_bias: tail bias lines and input gate bias for the Gustel filter
.subckt gustel_bias ibias pd bn_gm bn_q bn_buf vg_in vg_sense vdd vss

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

* bn_q line, 80 uA at 27 C, proportional to absolute temperature
* The line follows T/300.15 K with a 1/R level, so the Q array's conductance tracks the coil's
* loss with the codes held. A weak-inversion pair of ratio K with an rppd in the wide device's
* source sets the core current, n Vt ln K / R, and a chain of copies scales it up to the line.
* Knobs: xptatres sets the level as 1/R, and xptatwide against xptatunit (K = 8) sets the PTAT
* voltage. A larger K only changes the level.

* generator foot, one switch under every NMOS of the generator
* The pair and its resistor share this node, so its few mV move no ratio.
* 8u, a few mV at about 35 uA
xgenfoot genfoot pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* PTAT core, 2.5 uA each side
* unit, 4u by 0.5u at 2.5 uA, near the weak-inversion edge so the core starts in a few ns
xptatunit ptata ptata genfoot vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* eight units
xptatwide ptatlow ptata ptatres vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=37.44u ps=46.8u
* eight units as well, so its gate-source voltage is one PTAT drop below a unit's and the wide
* device's drain sits one unit gate voltage above its source, as the diode's does
xptatcas ptatb ncas ptatlow vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=37.44u ps=46.8u
* 1.25 uA, half a unit over half a unit, so ncas sits two unit gate voltages up
xncasfeed ncas ptatb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xncasdiode ncas ncas ncaslow vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xncasbase ncaslow ncaslow genfoot vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* PMOS pair, 2u by 1u at 2.5 uA; the copy sits under pc like every mirror here
xptatload ptatb ptatb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xptatcopy ptatcopymid ptatb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xptatcopycas ptata pc ptatcopymid vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 81 squares, about 21 k
xptatres ptatres genfoot vss rppd w=0.5u l=52.5u b=0

* start-up
* kick rises on a weak pull-up while the pair carries nothing and xstartup pulls the PMOS gates
* down. The pair's gate, which only the PMOS side can lift, pulls kick down again. A sense on
* ncas hung, because the diode stack there charged up by coupling with no current in the core.
* two in series, long, well under 1 uA, and two off devices in power-down
xkickup kicktop pd vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkickup2 kick pd kicktop vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* a unit, about ten times the pull-up once ptata is up
xkicksense kick ptata genfoot vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* long, about 10 uA out of the PMOS gates while kick is high, so the line overshoots little
xstartup ptatb kick genfoot vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* core copy, 5 uA
* two PMOS units under pc
xqcopy qcopymid ptatb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xqcopycas qref pc qcopymid vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* 1u long, moderate inversion, low enough for the cascode above at 1.08 V
xqrefdiode qref qref genfoot vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* line master, 20 uA
* four copies of the diode
xqsink qsinkmid qref genfoot vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* Weak-inversion copies move about 1% per 10 mV of drain voltage, so the cascode holds the
* sink's drain near the diode's 0.3 V.
xqsinkcas qgate ncas qsinkmid vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* half the 40 uA switch
xqgatesw qgatetop pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* one 5u finger, 4 uA/um like the other masters
xqgatediode qgatemid qgate qgatetop vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xqgatecas qgate pc qgatemid vdd sg13_lv_pmos w=5u l=0.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* line, four times the master
* same switch density as the 40 uA branches, sized for 1.2 times 80 uA
xqsw qtop pd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* four 5u fingers
xqmirror qmid qgate qtop vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xqcas bn_q pc qmid vdd sg13_lv_pmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* two fingers of the bn_gm line diode
xqdiode bn_q bn_q vss vss sg13_lv_nmos w=9.4u l=0.5u ng=2 ad=1.786p as=3.196p pd=10.16u ps=20.16u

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
xclampqgate qgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampptatb ptatb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The generator's NMOS gates clamp onto the foot, so each clamp path still meets the foot switch.
xclampptata ptata pd genfoot vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampncas ncas pd genfoot vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampkick kick pd genfoot vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampqref qref pd genfoot vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampdrv drvgate pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends gustel_bias
