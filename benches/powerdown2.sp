Gustel two-pole power-down supply and ibias pin current
* pd is high from the start, so the operating point is the power-down state. The deck runs
* every bit set with the neutralizer at full magnitude in each polarity (nc 15 and 7), then
* every bit clear.

.param fcode=31 qcode=63 ncode=15
.include benches/fixture2.spice
.include circuits/gustel2.spice
vpd pdsrc 0 {vdd}
vemf emf 0 0
iprobe1 l1n l1p 0
iprobe2 l2n l2p 0

* ibias is port 25 of gustel2
.probe i(xdut,25)

.control
set num_threads=1
foreach ncode 15 7 0
  alterparam ncode = $ncode
  if $ncode = 0
    alterparam fcode = 0
    alterparam qcode = 0
  end
  reset
  * reset drops the save list
  save vsupply#branch ibias xdut:ibias#branch
  tran 1n 400n
  meas tran idd_now avg i(vsupply) from=300n to=400n
  meas tran pin_now avg v(ibias) from=300n to=400n
  meas tran into_pin_now avg i(xdut:ibias) from=300n to=400n
  let idd_set_ua = -idd_now * 1e6
  let into_pin_na = into_pin_now * 1e9
  echo "idd_nc{$ncode}_ua = $&idd_set_ua"
  echo "ibias_pin_nc{$ncode}_na = $&into_pin_na"
  set idd_nc{$ncode} = "$&idd_set_ua"
  set pin_nc{$ncode} = "$&pin_now"
  set into_pin_nc{$ncode} = "$&into_pin_na"
end

* worst of the three sets
let supply = @vsupply[dc]
let idd = vector(3)
let pin = vector(3)
let into_pin = vector(3)
let idd[0] = $idd_nc15
let idd[1] = $idd_nc7
let idd[2] = $idd_nc0
let pin[0] = $pin_nc15
let pin[1] = $pin_nc7
let pin[2] = $pin_nc0
let into_pin[0] = $into_pin_nc15
let into_pin[1] = $into_pin_nc7
let into_pin[2] = $into_pin_nc0
let idd_ua = vecmax(idd)
let ibias_pin_na = vecmax(abs(into_pin))
let pin_high = vecmax(pin)
let pin_low = vecmin(pin)
echo "idd_ua = $&idd_ua"
echo "ibias_pin_na = $&ibias_pin_na"
echo "ibias_pin_v = $&pin_high"

* the reference pin must stay between the rails, with 1 mV for the solver
if pin_high > supply + 0.001
  echo "Error: ibias pin above vdd in power-down"
end
if pin_low < -0.001
  echo "Error: ibias pin below vss in power-down"
end
.endc
.end
