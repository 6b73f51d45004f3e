gustel_coil2 self-check

* winding 1 driven, winding 2 shorted
vdd vdd 0 {vdd}
vfwd1p fwd1p 0 dc {vdd} ac 0.5
vfwd1n fwd1n 0 dc {vdd} ac 0.5 180
vfwd2p fwd2p 0 dc {vdd}
vfwd2n fwd2n 0 dc {vdd}
xforward fwd1p fwd1n fwd2p fwd2n vdd 0 gustel_coil2

* winding 2 driven, winding 1 shorted
vrev1p rev1p 0 dc {vdd}
vrev1n rev1n 0 dc {vdd}
vrev2p rev2p 0 dc {vdd} ac 0.5
vrev2n rev2n 0 dc {vdd} ac 0.5 180
xreverse rev1p rev1n rev2p rev2n vdd 0 gustel_coil2

.control
set num_threads=1
let freq = 2.44e9
let omega = 2*pi*freq
ac lin 1 $&freq $&freq

* winding currents, end capacitance left out
let y11 = (i(l.xforward.lhalf1p) - i(l.xforward.lhalf1n))/2
let y21 = (i(l.xforward.lhalf2p) - i(l.xforward.lhalf2n))/2
let y12 = (i(l.xreverse.lhalf1p) - i(l.xreverse.lhalf1n))/2
let y22 = (i(l.xreverse.lhalf2p) - i(l.xreverse.lhalf2n))/2
let det = y11*y22 - y12*y21
let z11 = y22/det
let z22 = y11/det
let z12 = -y12/det
let l1_nH = imag(z11)/omega*1e9
let l2_nH = imag(z22)/omega*1e9
let q1 = imag(z11)/real(z11)
let q2 = imag(z22)/real(z22)
let k_measured = imag(z12)/sqrt(imag(z11)*imag(z22))

* mutual admittance at the pins, current drawn out of the shorted port
let yterm21 = (i(vfwd2n) - i(vfwd2p))/2
let yterm12 = (i(vrev1n) - i(vrev1p))/2
let y12_real_uS = real(yterm12)*1e6
let y12_imag_uS = imag(yterm12)*1e6
let y21_real_uS = real(yterm21)*1e6
let y21_imag_uS = imag(yterm21)*1e6

* y12 = j k/(w L) - 2 k G_coil from the measured L, Q and k
let g_coil = 1/(q1*omega*l1_nH*1e-9)
let g_coil_mS = g_coil*1e3
let y12_formula_real_uS = -2*k_measured*g_coil*1e6
let y12_formula_imag_uS = k_measured/(omega*l1_nH*1e-9)*1e6

* the same without the first-order step, j k/(w L) / (1 - 1/Q^2 - 2j/Q)
let jay = sqrt(-1)
let y12_exact = k_measured/(omega*l1_nH*1e-9)*jay/(1 - 1/q1^2 - 2*jay/q1)
let y12_exact_real_uS = real(y12_exact)*1e6
let y12_exact_imag_uS = imag(y12_exact)*1e6

echo "l1_nH = $&l1_nH"
echo "l2_nH = $&l2_nH"
echo "q1 = $&q1"
echo "q2 = $&q2"
echo "k_measured = $&k_measured"
echo "g_coil_mS = $&g_coil_mS"
echo "y12_real_uS = $&y12_real_uS"
echo "y12_imag_uS = $&y12_imag_uS"
echo "y21_real_uS = $&y21_real_uS"
echo "y21_imag_uS = $&y21_imag_uS"
echo "y12_formula_real_uS = $&y12_formula_real_uS"
echo "y12_formula_imag_uS = $&y12_formula_imag_uS"
echo "y12_exact_real_uS = $&y12_exact_real_uS"
echo "y12_exact_imag_uS = $&y12_exact_imag_uS"
.endc
.end
