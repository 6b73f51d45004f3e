gustel_qarray negative conductance over all 64 Q codes
* lp and ln held at vdd, differential AC drive
vdd vdd 0 {vdd}
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac 0.5 180

* shaped bn_q line into a mirror diode, as the bias block feeds it
* Stand-in for the bias block's generator until its measured curve replaces these
* coefficients: a quadratic in temperature through 0.65, 1.0 and 1.6 times the 27 C
* current at -20, 27 and 85 C, and a level that follows 260/rsh_rppd.
.param line_nominal=100u line_linear=8.744e-3 line_square=2.760e-5
bline vdd bn_q i = {line_nominal*260/rsh_rppd} * (1 + {line_linear}*(temper - 27) + {line_square}*(temper - 27)*(temper - 27))
* diode at the tail's own finger and density, 5 uA/um
xdiode bn_q bn_q 0 0 sg13_lv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

vqc5 qc5 0 0
vqc4 qc4 0 0
vqc3 qc3 0 0
vqc2 qc2 0 0
vqc1 qc1 0 0
vqc0 qc0 0 0
vpd pd 0 0
xdut lp ln qc5 qc4 qc3 qc2 qc1 qc0 bn_q pd vdd 0 gustel_qarray

* Operating points skip the plain Newton start and go straight to gmin stepping.
* The plain start failed for every code at slow_cold and for 4 to 37 of the 64 at the
* other corners, and each failure costs 100 iterations.
.options noopiter

.control
set num_threads=1
let freq = 2.44e9
let g = vector(64)
let done = vector(64)

* line current as fed, for the record
op
let line_ua = @bline[i]*1e6
set line_ua = $&line_ua

* code sources switch between 0 and the supply, read from the deck
let measured = @vdd[dc]
set supply = $&measured
setplot const
let code = 0
while code < 64
  let level5 = $supply*floor(code/32)
  let level4 = $supply*(floor(code/16) - 2*floor(code/32))
  let level3 = $supply*(floor(code/8) - 2*floor(code/16))
  let level2 = $supply*(floor(code/4) - 2*floor(code/8))
  let level1 = $supply*(floor(code/2) - 2*floor(code/4))
  let level0 = $supply*(code - 2*floor(code/2))
  alter @vqc5[dc] = $&level5
  alter @vqc4[dc] = $&level4
  alter @vqc3[dc] = $&level3
  alter @vqc2[dc] = $&level2
  alter @vqc1[dc] = $&level1
  alter @vqc0[dc] = $&level0
  ac lin 1 $&freq $&freq
  let g[code] = real(i(vlp))*1e6
  let done[code] = 1
  destroy
  let code = code + 1
end

* every code must have run, or the steps are stale
let ran = mean(done)*64
if ran < 64
  echo "qarray: only $&ran codes simulated"
  quit 1
end

* steps of negative conductance between adjacent codes
let step = vector(63)
let k = 0
while k < 63
  let step[k] = g[k+1] - g[k]
  let k = k + 1
end
let step_max_us = vecmax(step)
let step_min_us = vecmin(step)
let g_code0_us = g[0]
let g_code63_us = g[63]
let lsb_us = (g[63] - g[0])/63
echo "g_code0_us = $&g_code0_us"
echo "g_code63_us = $&g_code63_us"
echo "lsb_us = $&lsb_us"
echo "line_ua = $line_ua"
echo "step_max_us = $&step_max_us"
echo "step_min_us = $&step_min_us"
.endc
.end
