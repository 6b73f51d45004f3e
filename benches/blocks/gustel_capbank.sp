gustel_capbank self-check
* supplies and tank nodes, lp and ln driven in antiphase
vsup vdd 0 {vdd}
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac 0.5 180

* power-down falls at 20 ns through 1 kohm, held at 0 for ac
vpd pdsrc 0 dc 0 pulse({vdd} 0 20n 100p 100p 1 2)
rpd pdsrc pd 1k

* code pins
vfc4 fc4 0 dc 0
vfc3 fc3 0 dc 0
vfc2 fc2 0 dc 0
vfc1 fc1 0 dc 0
vfc0 fc0 0 dc 0

xbank lp ln fc4 fc3 fc2 fc1 fc0 pd vdd 0 gustel_capbank

.control
set noaskquit
op
let supply = v(vdd)
setplot const
let vnow = op1.supply
let omega = 2*pi*2.44e9
let code = 0
let fprev = 0
let step_max = 0
let step_min = 1e9
let g_max = 0

* admittance a side at every code, with 0.55 pF and 1.5 nH added for the tank
while code < 32
  let bit4 = floor(code/16)*vnow
  let bit3 = (floor(code/8) - 2*floor(code/16))*vnow
  let bit2 = (floor(code/4) - 2*floor(code/8))*vnow
  let bit1 = (floor(code/2) - 2*floor(code/4))*vnow
  let bit0 = (code - 2*floor(code/2))*vnow
  alter vfc4 dc = $&bit4
  alter vfc3 dc = $&bit3
  alter vfc2 dc = $&bit2
  alter vfc1 dc = $&bit1
  alter vfc0 dc = $&bit0
  ac lin 1 2.44g 2.44g
  let yside = -i(vlp)/0.5
  setplot const
  let cside = imag(ac1.yside)/omega
  let gdiff = real(ac1.yside)/2
  let ftank = 1/(2*pi*sqrt(1.5e-9*(cside + 0.55e-12)))
  destroy ac1
  if code = 0
    let f_first = ftank
  end
  if code > 0
    let step = fprev - ftank
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
  end
  if code = 15
    let f15 = ftank
  end
  if code = 16
    let step_mid_mhz = (f15 - ftank)*1e-6
  end
  if gdiff > g_max
    let g_max = gdiff
  end
  let fprev = ftank
  let c_ff = cside*1e15
  let g_us = gdiff*1e6
  echo "cside_ff_$&code = $&c_ff"
  echo "gdiff_us_$&code = $&g_us"
  let code = code + 1
end
let range_mhz = (f_first - fprev)*1e-6
let step_max_mhz = step_max*1e-6
let step_min_mhz = step_min*1e-6
let gmax_us = g_max*1e6
echo "range_mhz = $&range_mhz"
echo "step_max_mhz = $&step_max_mhz"
echo "step_min_mhz = $&step_min_mhz"
echo "step_mid_mhz = $&step_mid_mhz"
echo "gmax_us = $&gmax_us"

* wake-up from a settled power-down at code 0, every drain to 1 percent
alter vfc4 dc = 0
alter vfc3 dc = 0
alter vfc2 dc = 0
alter vfc1 dc = 0
alter vfc0 dc = 0
tran 50p 120n
let leak = -(i(vsup) + i(vlp) + i(vln))
meas tran leak0 avg leak from=10n to=19n
let wake_max = 0
foreach node drainp0 drainp1 drainp2 drainp3 drainp4 drainn0 drainn1 drainn2 drainn3 drainn4
  let vnode = v(xbank.$node)
  let target = 0.99*vnode[length(vnode) - 1]
  let tcross = 1
  meas tran tcross when v(xbank.$node)=$&target cross=last
  if tcross - 20n > wake_max
    let wake_max = tcross - 20n
  end
end
let wake_ns = wake_max*1e9
let leak0_ua = leak0*1e6
echo "wake_ns = $&wake_ns"
echo "leak0_ua = $&leak0_ua"

* power-down leakage at code 31
alter vfc4 dc = $&vnow
alter vfc3 dc = $&vnow
alter vfc2 dc = $&vnow
alter vfc1 dc = $&vnow
alter vfc0 dc = $&vnow
tran 50p 19n
let leak = -(i(vsup) + i(vlp) + i(vln))
meas tran leak31 avg leak from=10n to=19n
let leak31_ua = leak31*1e6
echo "leak31_ua = $&leak31_ua"
.endc
.end
