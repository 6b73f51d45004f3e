* Gustel bench fixture, the parts both tops share: supplies, reference, source, mixer-input
* load and code pins

* supplies
vsupply vdd 0 {vdd}
valwayson aon 0 {vdd}

* 20 uA reference from a PMOS mirror on its own always-on supply
iref prefgate 0 20u
xrefdiode prefgate prefgate aon aon sg13_lv_pmos w=4u l=1u
xrefmirror ibias prefgate aon aon sg13_lv_pmos w=4u l=1u

* 100 ohm differential source, one EMF node for ac, noise and tones
esourcep sourcep 0 emf 0 0.5
esourcen sourcen 0 emf 0 -0.5
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* mixer-input model: 200 fF a side and 2 kohm across
xloadp outp 0 cap_cmim w=11.5u l=11.5u
xloadn outn 0 cap_cmim w=11.5u l=11.5u
xloadr outp outn 0 rppd w=1u l=7.5u

* control pins through 1 kohm
rpd pdsrc pd 1k
vfc4 fc4drive 0 {vdd * (floor(fcode / 16) - 2 * floor(fcode / 32))}
vfc3 fc3drive 0 {vdd * (floor(fcode / 8) - 2 * floor(fcode / 16))}
vfc2 fc2drive 0 {vdd * (floor(fcode / 4) - 2 * floor(fcode / 8))}
vfc1 fc1drive 0 {vdd * (floor(fcode / 2) - 2 * floor(fcode / 4))}
vfc0 fc0drive 0 {vdd * (fcode - 2 * floor(fcode / 2))}
vqc5 qc5drive 0 {vdd * (floor(qcode / 32) - 2 * floor(qcode / 64))}
vqc4 qc4drive 0 {vdd * (floor(qcode / 16) - 2 * floor(qcode / 32))}
vqc3 qc3drive 0 {vdd * (floor(qcode / 8) - 2 * floor(qcode / 16))}
vqc2 qc2drive 0 {vdd * (floor(qcode / 4) - 2 * floor(qcode / 8))}
vqc1 qc1drive 0 {vdd * (floor(qcode / 2) - 2 * floor(qcode / 4))}
vqc0 qc0drive 0 {vdd * (qcode - 2 * floor(qcode / 2))}
rfc4 fc4drive fc4 1k
rfc3 fc3drive fc3 1k
rfc2 fc2drive fc2 1k
rfc1 fc1drive fc1 1k
rfc0 fc0drive fc0 1k
rqc5 qc5drive qc5 1k
rqc4 qc4drive qc4 1k
rqc3 qc3drive qc3 1k
rqc2 qc2drive qc2 1k
rqc1 qc1drive qc1 1k
rqc0 qc0drive qc0 1k
