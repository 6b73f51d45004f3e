Gustel power-down supply and ibias pin current
* pd held high from the start, so the operating point is the power-down state.
* Runs at the two code sets that leak most: every bit set, then every bit clear.

.param fcode=31 qcode=63
.include benches/fixture.spice
.include circuits/gustel.spice
vpd pdsrc 0 {vdd}
vemf emf 0 0
iprobe ln lp 0

* ngspice takes no pin name here, so ibias is given as port 19 of gustel
.probe i(xdut,19)

.control
set num_threads=1
save vsupply#branch ibias xdut:ibias#branch

* every bit set
tran 1n 400n
meas tran idd_set avg i(vsupply) from=300n to=400n
meas tran pin_set avg v(ibias) from=300n to=400n
meas tran into_pin_set avg i(xdut:ibias) from=300n to=400n
let idd_code63_ua = -idd_set * 1e6
let ibias_pin_code63_na = into_pin_set * 1e9
echo "idd_code63_ua = $&idd_code63_ua"
echo "ibias_pin_code63_na = $&ibias_pin_code63_na"
set idd_code63 = "$&idd_code63_ua"
set pin_code63 = "$&pin_set"
set into_pin_code63 = "$&ibias_pin_code63_na"

* every bit clear
alter vfc4 dc=0
alter vfc3 dc=0
alter vfc2 dc=0
alter vfc1 dc=0
alter vfc0 dc=0
alter vqc5 dc=0
alter vqc4 dc=0
alter vqc3 dc=0
alter vqc2 dc=0
alter vqc1 dc=0
alter vqc0 dc=0
tran 1n 400n
meas tran idd_clear avg i(vsupply) from=300n to=400n
meas tran pin_clear avg v(ibias) from=300n to=400n
meas tran into_pin_clear avg i(xdut:ibias) from=300n to=400n
let idd_code0_ua = -idd_clear * 1e6
let ibias_pin_code0_na = into_pin_clear * 1e9
echo "idd_code0_ua = $&idd_code0_ua"
echo "ibias_pin_code0_na = $&ibias_pin_code0_na"

* the worse of the two code sets
let idd_ua = $idd_code63
if idd_code0_ua > idd_ua
  let idd_ua = idd_code0_ua
end
echo "idd_ua = $&idd_ua"

* current into the ibias pin, the larger of the two code sets
let ibias_pin_na = $into_pin_code63
if abs(ibias_pin_code0_na) > abs(ibias_pin_na)
  let ibias_pin_na = ibias_pin_code0_na
end
echo "ibias_pin_na = $&ibias_pin_na"

* the reference pin must stay between the rails, with 1 mV for the solver
let supply = @vsupply[dc]
let pin_high = $pin_code63
if pin_clear > pin_high
  let pin_high = pin_clear
end
let pin_low = $pin_code63
if pin_clear < pin_low
  let pin_low = pin_clear
end
echo "ibias_pin_v = $&pin_high"
if pin_high > supply + 0.001
  echo "Error: ibias pin above vdd in power-down"
end
if pin_low < -0.001
  echo "Error: ibias pin below vss in power-down"
end
.endc
.end
