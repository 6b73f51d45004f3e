* gustel2: two-pole coupled-resonator filter macro top
.subckt gustel2 inp inn outp outn l1p l1n l2p l2n fc4 fc3 fc2 fc1 fc0 qc5 qc4 qc3 qc2 qc1 qc0
+ nc3 nc2 nc1 nc0 pd ibias vdd vss

xbias ibias pd bn_gm bn_q bn_t bn_buf vg_in vg_in vdd vss gustel_bias

* tank 1: input pair, bank, Q array
xgm inp inn l1p l1n bn_gm vg_in pd vdd vss gustel_gm
xbank1 l1p l1n fc4 fc3 fc2 fc1 fc0 pd vdd vss gustel_capbank
xqarray1 l1p l1n qc5 qc4 qc3 qc2 qc1 qc0 bn_q bn_t pd vdd vss gustel_qarray

* tank 2: bank, Q array, followers
xbank2 l2p l2n fc4 fc3 fc2 fc1 fc0 pd vdd vss gustel_capbank
xqarray2 l2p l2n qc5 qc4 qc3 qc2 qc1 qc0 bn_q bn_t pd vdd vss gustel_qarray
xbuffer l2p l2n outp outn bn_buf pd vdd vss gustel_buffer

* neutralizer, both directions
xneut l1p l1n l2p l2n nc3 nc2 nc1 nc0 bn_gm pd vdd vss gustel_neut

* balancing load on tank 1: the followers' twin
* The followers drive a capacitive load, so their input conductance is negative (-0.06 to -0.18
* mS). Only a follower with the same sink and load matches that on tank 1, so the twin is a
* whole buffer into a copy of the mixer-input model.
xbuftwin l1p l1n twinp twinn bn_buf pd vdd vss gustel_buffer
xtwinloadp twinp vss cap_cmim w=11.5u l=11.5u
xtwinloadn twinn vss cap_cmim w=11.5u l=11.5u
xtwinloadr twinp twinn vss rppd w=1u l=7.5u
* the output pins' wiring, as cwireoutp and cwireoutn carry it for the followers
cwiretwinp twinp vss 10f
cwiretwinn twinn vss 10f

* balancing load on tank 2: the input pair's cascodes
* The cascodes and the pair below them at the input stage's size, both held off, so they
* present the drain capacitance of the input stage and hang nothing on vg_in. The cascode
* drains cross over as in gustel_gm.
* gate on vdd as in gustel_gm
xtwincascp l2n vdd twincasp vss sg13_lv_nmos w=30u l=0.13u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u
xtwincascn l2p vdd twincasn vss sg13_lv_nmos w=30u l=0.13u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u
* the pair, gates on vss
xtwinpairp twincasp vss twincommon vss sg13_lv_nmos w=30u l=0.13u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u
xtwinpairn twincasn vss twincommon vss sg13_lv_nmos w=30u l=0.13u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u
* second off device under the pair, minimum
xtwinfoot twincommon vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* The working cascodes load tank 1 with about 14 uS at 2.44 GHz (gustel_gm block deck at
* typical), which the off ones do not, so 70 k across tank 2 stands in for it.
xtwinloss l2p l2n vss rppd w=0.5u l=134.6u b=0

* estimated wire loads
* Each tank gets the one-pole's bus to its bank, array and pair or followers, and about 60 um
* more to the neutralizer and the balancing load.
cwire1p l1p vss 25f
cwire1n l1n vss 25f
cwire2p l2p vss 25f
cwire2n l2n vss 25f
* bias lines, each reaching both tanks
cwiregm bn_gm vss 25f
cwireq bn_q vss 38f
cwirebuf bn_buf vss 30f
cwirevg vg_in vss 10f
* pins to the blocks
cwireinp inp vss 10f
cwireinn inn vss 10f
cwireoutp outp vss 10f
cwireoutn outn vss 10f
.ends gustel2
