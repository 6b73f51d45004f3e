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

* bn_q line, 80 uA at 27 C, shaped in temperature
* With the codes held, the Q array's conductance must follow the coil's loss, so the line goes
* about 0.65 of its 27 C value at -20 C and 1.6 times at 85 C. It is the sum of Ir (Ip/Ir)^2 and
* Ir (Ip/Ir)^4, made by two weak-inversion translinear cells from a PTAT current Ip over rppd
* and a copy Ir of the reference. The fourth power is the curvature term. Both terms are powers
* of Ip/Ir, so the rppd corner scales the level (the line goes about as R^-3.5, which the trim
* removes) and leaves I(T)/I(27 C) nearly alone.
* Knobs for retuning from the held runs:
*   shape   xsumquartic units against xsumsquare, now 3 to 1; more quartic is steeper and more convex
*   level   xptatres length, or xqsink against xsumdiode (now 4)
*   PTAT    xptatwide against xptatunit (now 4); a larger ratio only changes the level
* Weak-inversion units in this kit gain about 1% of drain current per 10 mV of drain voltage, so
* every translinear device has its drain held at the gate voltage of a like device, either as
* a diode or through a cascode regulated by an amplifier unit.

* generator foot, one switch under every weak-inversion branch
* The switch sits at the foot, so the PMOS sources stay on vdd and no gate is kicked at wake-up.
* Its few mV are common to every unit and move no translinear ratio.
* 8u, a few mV at about 50 uA
xgenfoot genfoot pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* PMOS cascode gate
* A narrow long diode at 2.5 uA sits about 0.2 V further from vdd than the 1 uA cascodes, which
* leaves about 0.2 V across each copy.
xpcasdiode pcasgate pcasgate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1/8 of the reference, long so the pin sees little load
xpcassink pcasgate nref genfoot vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PTAT core
* The pair is 0.5u long because at 0.18u its ratio drifts with the source voltage over
* temperature. 1 uA in 8u keeps the pair in weak inversion. The PMOS units are 1u by 0.5u at
* 1 uA, each under a cascode on pcasgate, so every copy sees the same drain voltage.
xptatload ptatloadmid ptatgate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xptatloadcas ptatgate pcasgate ptatloadmid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xptatcopy ptatcopymid ptatgate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xptatcopycas ptatdiode pcasgate ptatcopymid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xptatunit ptatdiode ptatdiode genfoot vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* four units
xptatwide ptatlow ptatdiode ptatres vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
* small, only passes Ip
xptatcas ptatgate ptatreg ptatlow vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* a unit, so it holds the wide device's drain one unit gate voltage above its source
xptatamp ptatreg ptatlow ptatres vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xptatampfeed ptatampfeedmid ptatgate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xptatampfeedcas ptatreg pcasgate ptatampfeedmid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 81 squares, carries the wide device and the amplifier, 2 Ip = Vt ln 4 / R
xptatres ptatres genfoot vss rppd w=0.5u l=40.4u b=0

* start-up
* kick rises on a 1 uA pull-up while the core carries nothing, and xstartup then feeds the
* core's diode from the PMOS gates. The core's cascode gate, which only the PMOS side can lift,
* pulls kick down again.
* two in series, long, about 1 uA and two off devices in power-down
xkickup kicktop pd vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkickup2 kick pd kicktop vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* a few times the pull-up once ptatreg is up
xkicksense kick ptatreg genfoot vss sg13_lv_nmos w=2u l=0.18u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* long, a few uA into the core
xstartup ptatgate kick ptatdiode vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reference share, Ir = 1 uA into each cell
* 1/4 of the reference
xrefsink refsinkmid nref vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* The quartic term goes as Ir^-3, so the sink is cascoded from the core's steady ptatreg. The
* cascode is wide to leave the sink 0.2 V.
xrefsinkcas refload ptatreg refsinkmid vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* five PMOS units at 5 uA, 1 uA in each copy
xrefload refloadmid refload vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u
xrefloadcas refload pcasgate refloadmid vdd sg13_lv_pmos w=5u l=0.5u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u

* square cell, Isquare = Ip Ip / Ir
* The in and out units share the foot, the diode and the pair share squarecommon, and gates
* pair up, so Ip Ip = Ir Isquare whatever the slope factor. Units are 16u by 0.18u at 1 uA,
* deep enough in weak inversion at ss; the diode and the pair are four units, which puts
* squarecommon about 36 mV up. The sink closes the loop from squaredrive.
xsquarefeed squarefeedmid ptatgate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsquarefeedcas squarein pcasgate squarefeedmid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsquarein squarein squarein genfoot vss sg13_lv_nmos w=16u l=0.18u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xsquarefeed2 squarefeed2mid ptatgate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsquarefeed2cas squaregate pcasgate squarefeed2mid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsquarediode squaregate squaregate squarecommon vss sg13_lv_nmos w=64u l=0.18u ng=4 ad=12.16p as=16.96p pd=65.52u ps=98.12u
xsquareref squarerefmid refload vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsquarerefcas squaredrive pcasgate squarerefmid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsquarepair squaredrive squarein squarecommon vss sg13_lv_nmos w=64u l=0.18u ng=4 ad=12.16p as=16.96p pd=65.52u ps=98.12u
* two units at Ir + Ib, so the pair's drain sits one unit gate voltage up
xsquaresink squarecommon squaredrive genfoot vss sg13_lv_nmos w=32u l=0.18u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u
xsquareout squareoutmid squaregate genfoot vss sg13_lv_nmos w=16u l=0.18u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* The out unit's drain follows vdd, so its cascode is regulated by a unit at Ip.
xsquareoutcas squareout squareoutreg squareoutmid vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsquareoutampfeed squareoutampfeedmid ptatgate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsquareoutampfeedcas squareoutreg pcasgate squareoutampfeedmid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsquareoutamp squareoutreg squareoutmid genfoot vss sg13_lv_nmos w=16u l=0.18u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xsquareload squareloadmid squareout vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsquareloadcas squareout pcasgate squareloadmid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* quartic cell, Iquartic = Isquare Isquare / Ir, the same cell fed from the square
xquarticfeed quarticfeedmid squareout vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquarticfeedcas quarticin pcasgate quarticfeedmid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquarticin quarticin quarticin genfoot vss sg13_lv_nmos w=16u l=0.18u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xquarticfeed2 quarticfeed2mid squareout vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquarticfeed2cas quarticgate pcasgate quarticfeed2mid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquarticdiode quarticgate quarticgate quarticcommon vss sg13_lv_nmos w=64u l=0.18u ng=4 ad=12.16p as=16.96p pd=65.52u ps=98.12u
xquarticref quarticrefmid refload vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquarticrefcas quarticdrive pcasgate quarticrefmid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquarticpair quarticdrive quarticin quarticcommon vss sg13_lv_nmos w=64u l=0.18u ng=4 ad=12.16p as=16.96p pd=65.52u ps=98.12u
* two units at Ir + Ib, so the pair's drain sits one unit gate voltage up
xquarticsink quarticcommon quarticdrive genfoot vss sg13_lv_nmos w=32u l=0.18u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u
xquarticout quarticoutmid quarticgate genfoot vss sg13_lv_nmos w=16u l=0.18u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* regulated by a unit at Isquare, the in unit's current
xquarticoutcas quarticout quarticoutreg quarticoutmid vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquarticoutampfeed quarticoutampfeedmid squareout vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquarticoutampfeedcas quarticoutreg pcasgate quarticoutampfeedmid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquarticoutamp quarticoutreg quarticoutmid genfoot vss sg13_lv_nmos w=16u l=0.18u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xquarticload quarticloadmid quarticout vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquarticloadcas quarticout pcasgate quarticloadmid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sum, Isquare + 3 Iquartic, about 5 uA
* knob: one PMOS unit of the square against three of the quartic
xsumsquare sumsquaremid squareout vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsumsquarecas sumtop pcasgate sumsquaremid vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsumquartic sumquarticmid quarticout vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
xsumquarticcas sumtop pcasgate sumquarticmid vdd sg13_lv_pmos w=3u l=0.5u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
* Two stacked diodes, 8u by 0.5u at 5 uA. The upper one sets the sink's cascode gate, so the
* sink's drain sits where the lower diode's does at any supply.
xsumstack sumtop sumtop shapesum vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xsumdiode shapesum shapesum genfoot vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* shaped PMOS master, 20 uA at 27 C
* four copies of the sum diode, knob for the line level
xqsink qsinkmid shapesum genfoot vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xqsinkcas qgate sumtop qsinkmid vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
* half the 40 uA switch
xqgatesw qgatetop pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* one 5u finger, 4 uA/um like the master
xqgatediode qgatemid qgate qgatetop vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xqgatecas qgate pc qgatemid vdd sg13_lv_pmos w=5u l=0.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* bn_q line, four times the shaped master
* same switch density as the 40 uA branches, sized for 1.6 times 80 uA
xqsw qtop pd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* four 5u fingers
xqmirror qmid qgate qtop vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xqcas bn_q pc qmid vdd sg13_lv_pmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* line diode, two fingers of the bn_gm diode; rescale it with the Q array's tail density
xqdiode bn_q bn_q vss vss sg13_lv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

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
xclampptat ptatgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclamprefload refload pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampsquare squareout pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampquartic quarticout pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The start-up device joins two clamped nodes, so its gate is clamped off too.
xclampkick kick pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampsum shapesum pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampptatdiode ptatdiode pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclampdrv drvgate pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends gustel_bias
