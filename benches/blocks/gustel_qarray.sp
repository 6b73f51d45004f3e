gustel_qarray self-check
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0

* bits: fixed bn_q line from a mirror diode
ibias vdd bn_q dc 100u
xdiode bn_q bn_q 0 0 sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* base: shaped bn_t line into a diode that copies one base tail
* Stand-in for the bias block's generator until its measured curve replaces these
* coefficients: 88 uA a unit at 27 C, a quadratic in temperature through 0.31 and
* 2.6 times that at -20 and 85 C, and a level that follows 260/rsh_rppd. base_times > 0
* holds the line at that many times 88 uA instead, whatever the corner.
.param base_nominal=88u base_linear=2.04575e-2 base_square=1.22908e-4 base_times=0
bline vdd bn_t i = {base_nominal} * ({base_times} > 0 ? {base_times} : {260/rsh_rppd} * (1 + {base_linear}*(temper - 27) + {base_square}*(temper - 27)*(temper - 27)))
xdiodet bn_t bn_t 0 0 sg13_lv_nmos w=31.2u l=0.5u ng=3 ad=7.488p as=7.488p pd=43.04u ps=43.04u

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
xdut lp ln qc5 qc4 qc3 qc2 qc1 qc0 bn_q bn_t 0 vdd 0 gustel_qarray

* base cell alone, every bit removed
vbp basep 0 dc {vdd} ac 0.5
vbn basen 0 dc {vdd} ac 0.5 180
xbase basep basen vdd bn_t vdd 0 gustel_qarray_base

* power-down at qc = 63 and qc = 0, one supply per copy for vdd, lp and ln
vpdhigh pdhigh 0 {vdd}
vleak63 vdd63 0 {vdd}
xoff63 vdd63 vdd63 vdd63 vdd63 vdd63 vdd63 vdd63 vdd63 0 0 pdhigh vdd63 0 gustel_qarray
vleak0 vdd0 0 {vdd}
xoff0 vdd0 vdd0 0 0 0 0 0 0 0 0 pdhigh vdd0 0 gustel_qarray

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

* tail headroom at code 63
* The base is read at 88 uA and 2.6 times that (base_times), then on the corner's own
* stand-in line, where the bits are read too.
alterparam c5=1
alterparam c4=1
alterparam c3=1
alterparam c2=1
alterparam c1=1
alterparam c0=1
foreach times 10 26 0
  let scale = $times/10
  alterparam base_times=$&scale
  reset
  op
  let margin = 1
  foreach tail xbase.xunit0.xtail xbase.xunit1.xtail xbase.xunit2.xtail xbase.xunit3.xtail xbase.xunit4.xtail
    let edge = @n.xdut.{$tail}.nsg13_lv_nmos[vds] - @n.xdut.{$tail}.nsg13_lv_nmos[vdss]
    if edge < margin
      let margin = edge
    end
  end
  let base_margin = margin*1e3
  let base_tail = @n.xdut.xbase.xunit0.xtail.nsg13_lv_nmos[ids]*1e6
  if $times > 0
    echo "base_margin_x{$times}_mV = $&base_margin"
    echo "base_tail_x{$times}_uA = $&base_tail"
  end
end
let base_margin_mV = base_margin
let base_tail_uA = base_tail
let base_line_uA = @bline[i]*1e6
let margin = 1
foreach tail xbit5_0.xtail xbit5_1.xtail xbit5_2.xtail xbit5_3.xtail xbit5_4.xtail xbit5_5.xtail xbit5_6.xtail xbit5_7.xtail xbit4_0.xtail xbit4_1.xtail xbit4_2.xtail xbit4_3.xtail xbit3_0.xtail xbit3_1.xtail xbit2_0.xtail xbit1.xtailp xbit1.xtailn xbit0.xtailp xbit0.xtailn
  let edge = @n.xdut.{$tail}.nsg13_lv_nmos[vds] - @n.xdut.{$tail}.nsg13_lv_nmos[vdss]
  if edge < margin
    let margin = edge
  end
end
let tail_margin_mV = margin*1e3

* array current, bench bias taken off
let idd_code63_mA = -(i(vlp) + i(vln) + i(vdd))*1e3 - 0.1 - @bline[i]*1e3
echo "base_line_uA = $&base_line_uA"
echo "base_tail_uA = $&base_tail_uA"
echo "base_margin_mV = $&base_margin_mV"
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
