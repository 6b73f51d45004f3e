* gustel_neut: coupling neutralizer between the two tanks of gustel2

* degenerated pair, gates on the source tank, drains on the destination tank
* Each device is split in two halves so that bit 0 can send one half of its
* current to vdd. That halves its transconductance and keeps the resistor and
* source capacitance of a full unit, whose phase a smaller cell would not share.
* Bit 2 is one unit at mult = 2 rather than two units, and each side has one
* enable switch. Every device adds to the run time of the macro transients, and
* with the tail off in power-down one switch still leaves two off devices
* between the pulled-up source and vss.
.subckt gustel_neut_pair gp gn dp dn splitp splitn en tailp tailn vdd vss mult=1
* 1 um a device at about 15 uA. The 0.4 um length is deliberate: the gate-source
* capacitance then cancels most of the phase lead that the source capacitance
* gives a degenerated pair at 2.44 GHz (2 um at 0.13 um left about 20 degrees).
xinputpa dp gp sourcep vss sg13_lv_nmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u m={mult}
xinputpb splitp gp sourcep vss sg13_lv_nmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u m={mult}
xinputna dn gn sourcen vss sg13_lv_nmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u m={mult}
xinputnb splitn gn sourcen vss sg13_lv_nmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u m={mult}

* degeneration, about 11 k a half
* Two halves, so the capacitance at the middle sits on the differential
* virtual ground and only one half's end loads each source.
xdegenp sourcep middle vss rppd w=0.5u l=20.5u b=0 m={mult}
xdegenn middle sourcen vss rppd w=0.5u l=20.5u b=0 m={mult}

* enable switches, one a side, 164 mV or more of tail margin at 0.3 V swing (block deck)
xswitchp sourcep en tailp vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u m={mult}
xswitchn sourcen en tailn vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u m={mult}

* minimum, holds the sources at vdd when disabled
xpullupp sourcep en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m={mult}
xpullupn sourcen en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m={mult}
.ends gustel_neut_pair

* unit, a direct and a crossed pair on shared tails
* Only one pair of a unit is enabled at a time, so they share the tails, which
* halves the gate area on bn_n. The crossed pair's gate-drain capacitance also
* cancels the direct pair's, so a unit couples the tanks only when enabled.
.subckt gustel_neut_unit gp gn dp dn splitp splitn direct cross bn_n vdd vss mult=1
xdirect gp gn dp dn splitp splitn direct tailp tailn vdd vss gustel_neut_pair mult={mult}
xcross gp gn dn dp splitn splitp cross tailp tailn vdd vss gustel_neut_pair mult={mult}
* 10 uA/um line, narrow fingers carry about 15 uA
xtailp tailp bn_n vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m={mult}
xtailn tailn bn_n vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u m={mult}
.ends gustel_neut_unit

* one direction, bits 2 to 0 as a double unit, a unit and a unit half into vdd
.subckt gustel_neut_way gp gn dp dn direct2 direct1 direct0 cross2 cross1 cross0 bn_n vdd vss
xbit2 gp gn dp dn dp dn direct2 cross2 bn_n vdd vss gustel_neut_unit mult=2
xbit1 gp gn dp dn dp dn direct1 cross1 bn_n vdd vss gustel_neut_unit
xbit0 gp gn dp dn vdd vdd direct0 cross0 bn_n vdd vss gustel_neut_unit
.ends gustel_neut_way

* enable, en = not (bitb or polarity or pd), from the pdb supply
.subckt gustel_neut_enable bitb polarity en pd pdb vdd vss
xnorp1 norp1 pd pdb vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnorp2 norp2 polarity norp1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnorp3 en bitb norp2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnorn1 en pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnorn2 en polarity vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnorn3 en bitb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends gustel_neut_enable

* code inverter, from the pdb supply
.subckt gustel_neut_invert in out pdb vdd vss
xinvp out in pdb vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xinvn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends gustel_neut_invert

.subckt gustel_neut l1p l1n l2p l2n nc3 nc2 nc1 nc0 bn_n pd vdd vss

* power-down inverter
* The code logic runs from pdb. In power-down it sits at vss behind the two
* stacked pull-ups, so every logic path to vdd crosses two off devices.
xinvp1 invmid pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvp2 pdb pd invmid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* code inverters
xinvert3 nc3 nc3b pdb vdd vss gustel_neut_invert
xinvert2 nc2 nc2b pdb vdd vss gustel_neut_invert
xinvert1 nc1 nc1b pdb vdd vss gustel_neut_invert
xinvert0 nc0 nc0b pdb vdd vss gustel_neut_invert

* enables, direct pairs for nc3 = 0 and crossed pairs for nc3 = 1
xdirect2 nc2b nc3 direct2 pd pdb vdd vss gustel_neut_enable
xdirect1 nc1b nc3 direct1 pd pdb vdd vss gustel_neut_enable
xdirect0 nc0b nc3 direct0 pd pdb vdd vss gustel_neut_enable
xcross2 nc2b nc3b cross2 pd pdb vdd vss gustel_neut_enable
xcross1 nc1b nc3b cross1 pd pdb vdd vss gustel_neut_enable
xcross0 nc0b nc3b cross0 pd pdb vdd vss gustel_neut_enable

* both directions
xtank1to2 l1p l1n l2p l2n direct2 direct1 direct0 cross2 cross1 cross0 bn_n vdd vss gustel_neut_way
xtank2to1 l2p l2n l1p l1n direct2 direct1 direct0 cross2 cross1 cross0 bn_n vdd vss gustel_neut_way
.ends gustel_neut
