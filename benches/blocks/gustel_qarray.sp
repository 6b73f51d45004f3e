gustel_qarray self-check
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0

* shaped bn_q line
* Stand-in for the bias block's generator until its measured curve replaces these
* coefficients: a quadratic in temperature through 0.65, 1.0 and 1.6 times the 27 C
* current at -20, 27 and 85 C, and a level that follows 260/rsh_rppd. line_times > 0
* holds the line at that many times the 27 C current instead.
.param line_nominal=100u line_linear=8.744e-3 line_square=2.760e-5 line_times=0
bline vdd bn_q i = {line_nominal} * ({line_times} > 0 ? {line_times} : {260/rsh_rppd} * (1 + {line_linear}*(temper - 27) + {line_square}*(temper - 27)*(temper - 27)))
* diode at the tail's own finger and density, 5 uA/um
xdiode bn_q bn_q 0 0 sg13_lv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* array under AC test, lp and ln held at vdd
vdd vdd 0 {vdd}
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac 0.5 180
vqc5 qc5 0 {c5*vdd}
vqc4 qc4 0 {c4*vdd}
vqc3 qc3 0 {c3*vdd}
vqc2 qc2 0 {c2*vdd}
vqc1 qc1 0 {c1*vdd}
vqc0 qc0 0 {c0*vdd}
xdut lp ln qc5 qc4 qc3 qc2 qc1 qc0 bn_q 0 vdd 0 gustel_qarray

* base cell alone, every bit removed
vbp basep 0 dc {vdd} ac 0.5
vbn basen 0 dc {vdd} ac 0.5 180
xbase basep basen vdd bn_q vdd 0 gustel_qarray_base

* power-down at qc = 63 and qc = 0, one supply per copy for vdd, lp and ln
vpdhigh pdhigh 0 {vdd}
vleak63 vdd63 0 {vdd}
xoff63 vdd63 vdd63 vdd63 vdd63 vdd63 vdd63 vdd63 vdd63 0 pdhigh vdd63 0 gustel_qarray
vleak0 vdd0 0 {vdd}
xoff0 vdd0 vdd0 0 0 0 0 0 0 0 pdhigh vdd0 0 gustel_qarray

.control
let freq = 2.44e9
let gcode = vector(64)
let ccode = vector(64)
foreach code 0 1 2 3 4 7 8 15 16 20 31 32 63
  let bit5 = floor($code/32)
  let bit4 = floor($code/16) - 2*floor($code/32)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam c5=$&bit5
  alterparam c4=$&bit4
  alterparam c3=$&bit3
  alterparam c2=$&bit2
  alterparam c1=$&bit1
  alterparam c0=$&bit0
  reset
  ac lin 1 $&freq $&freq
  let y = -i(vlp)
  let gcode[$code] = real(y)
  let ccode[$code] = 2*imag(y)/(2*pi*freq)
  let g_uS = -real(y)*1e6
  echo "g_code$code = $&g_uS"
end

* negative conductance, steps in LSB, capacitance a side
let gbase = real(-i(vbp))
let lsb = (gcode[63] - gcode[0])/63
let lsb_uS = -lsb*1e6
let g_base_alone_uS = -gbase*1e6
let disabled_delta_uS = (gcode[0] - gbase)*1e6
let step_1_2_lsb = (gcode[2] - gcode[1])/lsb
let step_3_4_lsb = (gcode[4] - gcode[3])/lsb
let step_7_8_lsb = (gcode[8] - gcode[7])/lsb
let step_15_16_lsb = (gcode[16] - gcode[15])/lsb
let step_31_32_lsb = (gcode[32] - gcode[31])/lsb
let c_code0_fF = ccode[0]*1e15
let c_code63_fF = ccode[63]*1e15
let c_shift_fF = (ccode[63] - ccode[0])*1e15
echo "lsb_uS = $&lsb_uS"
echo "g_base_alone_uS = $&g_base_alone_uS"
echo "disabled_delta_uS = $&disabled_delta_uS"
echo "step_1_2_lsb = $&step_1_2_lsb"
echo "step_3_4_lsb = $&step_3_4_lsb"
echo "step_7_8_lsb = $&step_7_8_lsb"
echo "step_15_16_lsb = $&step_15_16_lsb"
echo "step_31_32_lsb = $&step_31_32_lsb"
echo "c_code0_fF = $&c_code0_fF"
echo "c_code63_fF = $&c_code63_fF"
echo "c_shift_fF = $&c_shift_fF"

* supply sensitivity at qc 16, the line held at the corner's current
let corner_supply = @vdd[dc]
set corner_supply = $&corner_supply
setplot const
alterparam c5=0
alterparam c4=1
alterparam c3=0
alterparam c2=0
alterparam c1=0
alterparam c0=0
let g16 = vector(3)
let index = 0
foreach supply 1.08 1.20 1.32
  alterparam vdd=$supply
  reset
  ac lin 1 $&freq $&freq
  let g16[index] = real(i(vlp))*1e6
  let index = index + 1
end
let g16_1v08_uS = g16[0]
let g16_1v20_uS = g16[1]
let g16_1v32_uS = g16[2]
let g16_slope_uS_per_mV = (g16[2] - g16[0])/240
echo "g16_1v08_uS = $&g16_1v08_uS"
echo "g16_1v20_uS = $&g16_1v20_uS"
echo "g16_1v32_uS = $&g16_1v32_uS"
echo "g16_slope_uS_per_mV = $&g16_slope_uS_per_mV"
alterparam vdd=$corner_supply

* tail headroom at code 63, at 1.0 and 1.6 times the 27 C current, then on the shaped line
alterparam c5=1
alterparam c4=1
alterparam c3=1
alterparam c2=1
alterparam c1=1
alterparam c0=1
reset
foreach times 10 16
  let scale = $times/10
  alterparam line_times=$&scale
  reset
  op
  let margin = 1
  foreach tail xbase.xunit0.xtail xbase.xunit1.xtail xbase.xunit2.xtail xbase.xunit3.xtail xbase.xunit4.xtail xbit5_0.xtail xbit5_1.xtail xbit5_2.xtail xbit5_3.xtail xbit5_4.xtail xbit5_5.xtail xbit5_6.xtail xbit5_7.xtail xbit4_0.xtail xbit4_1.xtail xbit4_2.xtail xbit4_3.xtail xbit3_0.xtail xbit3_1.xtail xbit2_0.xtail xbit1.xtailp xbit1.xtailn xbit0.xtailp xbit0.xtailn
    let edge = @n.xdut.{$tail}.nsg13_lv_nmos[vds] - @n.xdut.{$tail}.nsg13_lv_nmos[vdss]
    if edge < margin
      let margin = edge
    end
  end
  let tail_margin = margin*1e3
  echo "tail_margin_x{$times}_mV = $&tail_margin"
end
alterparam line_times=0
reset
op
let margin = 1
foreach tail xbase.xunit0.xtail xbase.xunit1.xtail xbase.xunit2.xtail xbase.xunit3.xtail xbase.xunit4.xtail xbit5_0.xtail xbit5_1.xtail xbit5_2.xtail xbit5_3.xtail xbit5_4.xtail xbit5_5.xtail xbit5_6.xtail xbit5_7.xtail xbit4_0.xtail xbit4_1.xtail xbit4_2.xtail xbit4_3.xtail xbit3_0.xtail xbit3_1.xtail xbit2_0.xtail xbit1.xtailp xbit1.xtailn xbit0.xtailp xbit0.xtailn
  let edge = @n.xdut.{$tail}.nsg13_lv_nmos[vds] - @n.xdut.{$tail}.nsg13_lv_nmos[vdss]
  if edge < margin
    let margin = edge
  end
end
let tail_margin_mV = margin*1e3

* array current, bench bias taken off
let idd_code63_mA = -(i(vlp) + i(vln) + i(vdd))*1e3 - @bline[i]*1e3
echo "tail_margin_mV = $&tail_margin_mV"
echo "idd_code63_mA = $&idd_code63_mA"

* power-down leakage after settling
tran 0.5n 60n
meas tran leak63 avg i(vleak63) from=40n to=60n
meas tran leak0 avg i(vleak0) from=40n to=60n
let leak_code63_nA = -leak63*1e9
let leak_code0_nA = -leak0*1e9
echo "leak_code63_nA = $&leak_code63_nA"
echo "leak_code0_nA = $&leak_code0_nA"
.endc
.end
