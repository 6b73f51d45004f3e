gustel_neut self-check
.param n3=0 n2=0 n1=0 n0=0 swing=0


* bias line as the bias block makes bn_gm, 40 uA into 4.7 um
vbias biassupply 0 {vdd}
ibias biassupply bn_n dc 40u
xdiode bn_n bn_n 0 0 sg13_lv_nmos w=4.7u l=0.5u ad=1.598p as=1.598p pd=10.08u ps=10.08u
vnc3 nc3 0 {n3*vdd}
vnc2 nc2 0 {n2*vdd}
vnc1 nc1 0 {n1*vdd}
vnc0 nc0 0 {n0*vdd}

* tank 1 driven, tank 2 held at vdd
vforward forwardvdd 0 {vdd}
vf1p f1p 0 dc {vdd} ac 0.5 sin({vdd} {swing/2} 2.44g)
vf1n f1n 0 dc {vdd} ac 0.5 180 sin({vdd} {-swing/2} 2.44g)
vf2p f2p 0 dc {vdd}
vf2n f2n 0 dc {vdd}
xforward f1p f1n f2p f2n nc3 nc2 nc1 nc0 bn_n 0 forwardvdd 0 gustel_neut

* tank 2 driven, tank 1 held at vdd
vbackward backwardvdd 0 {vdd}
vb1p b1p 0 dc {vdd}
vb1n b1n 0 dc {vdd}
vb2p b2p 0 dc {vdd} ac 0.5
vb2n b2n 0 dc {vdd} ac 0.5 180
xbackward b1p b1n b2p b2n nc3 nc2 nc1 nc0 bn_n 0 backwardvdd 0 gustel_neut

* power-down at nc = 0, 7 and 15, one supply per copy for vdd, tanks and code
vpdhigh pdhigh 0 {vdd}
vleak0 vdd0 0 {vdd}
xoff0 vdd0 vdd0 vdd0 vdd0 0 0 0 0 0 pdhigh vdd0 0 gustel_neut
vleak7 vdd7 0 {vdd}
xoff7 vdd7 vdd7 vdd7 vdd7 0 vdd7 vdd7 vdd7 0 pdhigh vdd7 0 gustel_neut
vleak15 vdd15 0 {vdd}
xoff15 vdd15 vdd15 vdd15 vdd15 vdd15 vdd15 vdd15 vdd15 0 pdhigh vdd15 0 gustel_neut

.control
set num_threads=1
let freq = 2.44e9
let omega = 2*pi*freq
let period = 1/freq
let tstep = period/100
let tstop = 16*period
let g12 = vector(16)
let g21 = vector(16)
let b12 = vector(16)
let gload1 = vector(16)
let gload2 = vector(16)
let cload1 = vector(16)
let cload2 = vector(16)

* every code, G_n = (i_p - i_n)/(2 v_d) with the currents drawn out of the destination
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam n3=$&bit3
  alterparam n2=$&bit2
  alterparam n1=$&bit1
  alterparam n0=$&bit0
  reset
  ac lin 1 $&freq $&freq
  let y12 = (i(vf2n) - i(vf2p))/2
  let y21 = (i(vb1n) - i(vb1p))/2
  let y11 = (i(vf1n) - i(vf1p))/2
  let y22 = (i(vb2n) - i(vb2p))/2
  let g12[$code] = real(y12)*1e6
  let g21[$code] = real(y21)*1e6
  let b12[$code] = imag(y12)*1e6
  let gload1[$code] = real(y11)*1e6
  let gload2[$code] = real(y22)*1e6
  let cload1[$code] = 2*imag(y11)/omega*1e15
  let cload2[$code] = 2*imag(y22)/omega*1e15
  let g = g12[$code]
  echo "g_1to2_code$code = $&g"
  let g = g21[$code]
  echo "g_2to1_code$code = $&g"
end

* steps in signed order, -7 (code 15) up to +7 (code 7), both directions
let step_min = 1e9
let step_max = -1e9
foreach signed -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6
  let low = $signed lt 0 ? 8 - $signed : $signed
  let high = $signed lt -1 ? 7 - $signed : $signed + 1
  let step = g12[high] - g12[low]
  let step_min = step lt step_min ? step : step_min
  let step_max = step gt step_max ? step : step_max
  let step = g21[high] - g21[low]
  let step_min = step lt step_min ? step : step_min
  let step_max = step gt step_max ? step : step_max
end
let mismatch = vecmax(abs(g12 - g21))
let lsb = (g12[7] - g12[15] + g21[7] - g21[15])/28
let full_1to2_pos = g12[7]
let full_1to2_neg = g12[15]
let full_2to1_pos = g21[7]
let full_2to1_neg = g21[15]
let zero_1to2 = g12[0]
let zero_1to2_nc8 = g12[8]
let b_full_pos = b12[7]
let b_full_neg = b12[15]
echo "lsb_uS = $&lsb"
echo "step_min_uS = $&step_min"
echo "step_max_uS = $&step_max"
echo "full_1to2_pos_uS = $&full_1to2_pos"
echo "full_1to2_neg_uS = $&full_1to2_neg"
echo "full_2to1_pos_uS = $&full_2to1_pos"
echo "full_2to1_neg_uS = $&full_2to1_neg"
echo "zero_1to2_uS = $&zero_1to2"
echo "zero_1to2_nc8_uS = $&zero_1to2_nc8"
echo "direction_mismatch_uS = $&mismatch"
echo "b_full_pos_uS = $&b_full_pos"
echo "b_full_neg_uS = $&b_full_neg"

* load on each tank, conductance differential and capacitance a side
foreach code 0 7 15
  let value = gload1[$code]
  echo "g_tank1_uS_code$code = $&value"
  let value = gload2[$code]
  echo "g_tank2_uS_code$code = $&value"
  let value = cload1[$code]
  echo "c_tank1_fF_code$code = $&value"
  let value = cload2[$code]
  echo "c_tank2_fF_code$code = $&value"
end
let c_tank_difference_max_fF = vecmax(abs(cload1 - cload2))
echo "c_tank_difference_max_fF = $&c_tank_difference_max_fF"

* supply current and tail headroom at full code
alterparam n3=0
alterparam n2=1
alterparam n1=1
alterparam n0=1
reset
op
let idd_full_uA = -(i(vforward) + i(vf1p) + i(vf1n) + i(vf2p) + i(vf2n))*1e6
echo "idd_full_uA = $&idd_full_uA"
let margin = 1
foreach way xtank1to2 xtank2to1
  foreach unit xbit2 xbit1 xbit0
    foreach tail xtailp xtailn
      let edge = @n.xforward.{$way}.{$unit}.{$tail}.nsg13_lv_nmos[vds] - @n.xforward.{$way}.{$unit}.{$tail}.nsg13_lv_nmos[vdss]
      if edge < margin
        let margin = edge
      end
    end
  end
end
let tail_margin_mV = margin*1e3
echo "tail_margin_mV = $&tail_margin_mV"
let vdss_max = 0
foreach unit xbit2 xbit1 xbit0
  let edge = @n.xforward.xtank1to2.{$unit}.xtailp.nsg13_lv_nmos[vdss]
  let vdss_max = edge gt vdss_max ? edge : vdss_max
  let edge = @n.xforward.xtank1to2.{$unit}.xtailn.nsg13_lv_nmos[vdss]
  let vdss_max = edge gt vdss_max ? edge : vdss_max
end
set vdss_tail = "$&vdss_max"

* power-down leakage after settling
tran 0.5n 60n
meas tran leak0 avg i(vleak0) from=40n to=60n
meas tran leak7 avg i(vleak7) from=40n to=60n
meas tran leak15 avg i(vleak15) from=40n to=60n
let leak_nc0_uA = -leak0*1e6
let leak_nc7_uA = -leak7*1e6
let leak_nc15_uA = -leak15*1e6
echo "leak_nc0_uA = $&leak_nc0_uA"
echo "leak_nc7_uA = $&leak_nc7_uA"
echo "leak_nc15_uA = $&leak_nc15_uA"

* describing function at full code, in-phase part over the last 8 of 16 periods
foreach amplitude 0.03 0.3
  alterparam swing=$amplitude
  reset
  tran $&tstep $&tstop 0 2p
  linearize
  let last = length(time) - 1
  let current = (i(vf2n) - i(vf2p))/2
  let phase = sin(omega*time)
  let g_df = 2*mean(current[last - 800, last - 1]*phase[last - 800, last - 1])/$amplitude*1e6
  set g_df_$amplitude = "$&g_df"
end
let df_small_uS = $g_df_0.03
let lin_ratio = $g_df_0.3/$g_df_0.03
echo "df_small_uS = $&df_small_uS"
echo "lin_ratio = $&lin_ratio"

* tail headroom at the bottom of the 0.3 V swing
let low = 1
foreach unit xbit2 xbit1 xbit0
  foreach tail tailp tailn
    let drain = vecmin(v(xforward.xtank1to2.{$unit}.{$tail}))
    let low = drain lt low ? drain : low
  end
end
let tail_margin_swing_mV = (low - $vdss_tail)*1e3
echo "tail_margin_swing_mV = $&tail_margin_swing_mV"
.endc
.end
