* gustel: Q-enhanced LC bandpass filter macro top
.subckt gustel inp inn outp outn lp ln fc4 fc3 fc2 fc1 fc0 qc5 qc4 qc3 qc2 qc1 qc0 pd ibias vdd vss

xbias ibias pd bn_gm bn_q bn_t bn_buf vg_in vg_in vdd vss gustel_bias
xgm inp inn lp ln bn_gm vg_in pd vdd vss gustel_gm
xbank lp ln fc4 fc3 fc2 fc1 fc0 pd vdd vss gustel_capbank
xqarray lp ln qc5 qc4 qc3 qc2 qc1 qc0 bn_q bn_t pd vdd vss gustel_qarray
xbuffer lp ln outp outn bn_buf pd vdd vss gustel_buffer

* estimated wire loads
* The Q array's own wiring comes with its extracted netlist (51 fF a side on lp and ln, 51 fF on
* bn_q). What stays here is wiring that is not drawn yet: about 190 um of TopMetal1 bus from the
* array to the bank, pair and followers on lp and ln, and the bias lines between the blocks.
cwirelp lp vss 19f
cwireln ln vss 19f
* bias lines from the bias block to each tail row
cwiregm bn_gm vss 15f
cwireq bn_q vss 19f
cwiret bn_t vss 19f
cwirebuf bn_buf vss 15f
cwirevg vg_in vss 10f
* pins to the blocks
cwireinp inp vss 10f
cwireinn inn vss 10f
cwireoutp outp vss 10f
cwireoutn outn vss 10f
.ends gustel
