* Gustel bench fixture: the two-pole macro and its coupled coils on the shared fixture.
* The bench defines fcode, qcode, ncode and the pd source vpd (node pdsrc).
.include fixture_common.spice

* neutralizer code pins through 1 kohm
vnc3 nc3drive 0 {vdd * (floor(ncode / 8) - 2 * floor(ncode / 16))}
vnc2 nc2drive 0 {vdd * (floor(ncode / 4) - 2 * floor(ncode / 8))}
vnc1 nc1drive 0 {vdd * (floor(ncode / 2) - 2 * floor(ncode / 4))}
vnc0 nc0drive 0 {vdd * (ncode - 2 * floor(ncode / 2))}
rnc3 nc3drive nc3 1k
rnc2 nc2drive nc2 1k
rnc1 nc1drive nc1 1k
rnc0 nc0drive nc0 1k

* macro and its coils
xdut inp inn outp outn l1p l1n l2p l2n fc4 fc3 fc2 fc1 fc0 qc5 qc4 qc3 qc2 qc1 qc0 nc3 nc2 nc1 nc0
+ pd ibias vdd 0 gustel2
xcoil l1p l1n l2p l2n vdd 0 gustel_coil2
