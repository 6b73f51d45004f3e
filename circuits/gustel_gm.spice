* gustel_gm: input transconductor driving the resonator
.subckt gustel_gm inp inn lp ln bn_gm vg_in pd vdd vss

* power-down inverter
* Two stacked pull-ups keep two off devices between vdd and vss while pd is high.
xinvp1 invmid pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvp2 pdb pd invmid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input coupling and gate bias
* 1 pF against the pair's gate, about 0.6 dB from a 50 ohm source to the gate
xcoupp inp gatep cap_cmim w=26u l=26u
xcoupn inn gaten cap_cmim w=26u l=26u
* 5 k puts the coupling corner near 35 MHz and adds 1 % of the source noise
xbiasp vg_in gatep vss rppd w=0.5u l=9.6u b=0
xbiasn vg_in gaten vss rppd w=0.5u l=9.6u b=0

* input pair
* 30u at 0.3 mA, about 4.0 mS. Less gm than the 5.4 mS at 40u puts less swing on the
* tank for the same input, which moves the in-band P1dB up by the gain given up.
xpairp casp gatep common vss sg13_lv_nmos w=30u l=0.13u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u
xpairn casn gaten common vss sg13_lv_nmos w=30u l=0.13u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u

* cascodes, gate on vdd
* wide for low Vgs so the pair keeps its saturation margin at 1.08 V. Fingers
* narrower than 10 um raise Vgs through the narrow-width effect.
xcascp ln vdd casp vss sg13_lv_nmos w=30u l=0.13u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u
xcascn lp vdd casn vss sg13_lv_nmos w=30u l=0.13u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u

* enable switch and tail
* in the drain side so it does not degenerate the tail, about 15 mV at 0.6 mA
xenable common pdb taildrain vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* 10 uA/um line, 8 % over 60u because the drain sits near 0.28 V
xtail taildrain bn_gm vss vss sg13_lv_nmos w=66u l=0.5u ng=6 ad=12.54p as=15.84p pd=68.28u ps=90.88u

* wake-up gate bypass
* For about 25 ns after pd falls, transmission gates short the 5 k resistors so
* the pair gates follow vg_in. Through 5 k alone the gates rise with a 5 ns time
* constant, the tail leaves triode only after bn_gm has settled, and the gate
* charge it gives back lifts bn_gm by about 7 %.
* 100 k
xholdres pdb hold vss rppd w=0.5u l=192u b=0
* 0.3 pF, 30 ns with the resistor
xholdcap hold vss cap_cmim w=14.1u l=14.1u
xholdinvp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xholdinvn1 holdb hold holdmid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xholdinvn2 holdmid pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xholdbufp1 holdbufmid pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xholdbufp2 holdd holdb holdbufmid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xholdbufn holdd holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS half, about 1 k near the top of the swing, well on vg_in
xbypasspp vg_in holdd gatep vg_in sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xbypasspn vg_in holdb gatep vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbypassnp vg_in holdd gaten vg_in sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xbypassnn vg_in holdb gaten vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends gustel_gm
