* gustel: Q-enhanced LC bandpass filter macro top
.subckt gustel inp inn outp outn lp ln fc4 fc3 fc2 fc1 fc0 qc5 qc4 qc3 qc2 qc1 qc0 pd ibias vdd vss

xbias ibias pd bn_gm bn_q bn_buf vg_in vdd vss gustel_bias
xgm inp inn lp ln bn_gm vg_in pd vdd vss gustel_gm
xbank lp ln fc4 fc3 fc2 fc1 fc0 pd vdd vss gustel_capbank
xqarray lp ln qc5 qc4 qc3 qc2 qc1 qc0 bn_q pd vdd vss gustel_qarray
xbuffer lp ln outp outn bn_buf pd vdd vss gustel_buffer

* estimated wire loads
* The macro benches simulate the Q array's schematic, so lp and ln carry the drawn array's
* extracted wiring. That is 51 fF a side, 28 fF of it from lp to ln, which the differential mode
* sees twice, so 79 fF a side to vss. About 190 um of TopMetal1 bus from the array to the bank,
* pair and followers adds 19 fF.
cwirelp lp vss 98f
cwireln ln vss 98f
* bias lines from the bias block to each tail row, with the array's 51 fF on bn_q
cwiregm bn_gm vss 15f
cwireq bn_q vss 70f
cwirebuf bn_buf vss 15f
cwirevg vg_in vss 10f
* pins to the blocks
cwireinp inp vss 10f
cwireinn inn vss 10f
cwireoutp outp vss 10f
cwireoutn outn vss 10f
.ends gustel
