* Gustel bench fixture: the one-pole macro and its coil on the shared fixture.
* The bench defines fcode, qcode and the pd source vpd (node pdsrc).
.include fixture_common.spice

* macro and its coil
xdut inp inn outp outn lp ln fc4 fc3 fc2 fc1 fc0 qc5 qc4 qc3 qc2 qc1 qc0 pd ibias vdd 0 gustel
xcoil lp ln vdd 0 gustel_coil
