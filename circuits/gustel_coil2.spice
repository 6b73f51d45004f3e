* gustel_coil2: two gustel_coil windings with magnetic coupling, outside the drawn core
.subckt gustel_coil2 l1p l1n l2p l2n vdd vss k=0.018

* winding 1
lhalf1p l1p tap1p 1.5n
lhalf1n l1n tap1n 1.5n
rloss1p tap1p vdd 2.874 tc1=3.8e-3
rloss1n tap1n vdd 2.874 tc1=3.8e-3
cend1p l1p vss 40f
cend1n l1n vss 40f

* winding 2
lhalf2p l2p tap2p 1.5n
lhalf2n l2n tap2n 1.5n
rloss2p tap2p vdd 2.874 tc1=3.8e-3
rloss2n tap2n vdd 2.874 tc1=3.8e-3
cend2p l2p vss 40f
cend2n l2n vss 40f

* coupling between corresponding halves
* The sign follows each inductor's node order (end to tap on both), so a positive
* k couples the windings with l1p and l2p in phase. Both pairs take the same k,
* which makes k the differential coupling of the two 3.0 nH windings.
kcouplep lhalf1p lhalf2p {k}
kcouplen lhalf1n lhalf2n {k}
.ends gustel_coil2
