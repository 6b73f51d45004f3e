gustel_bias line settling and power-down check
* pd falls at 200 ns, settled values are taken at 600 ns, power-down
* current between 150 ns and 190 ns. Shorter wake-ups then give the bn_q line current (the
* current of xqdiode) at 27 C
* from 1.08 to 1.32 V, and at -20, 27 and 85 C at 1.20 V for each rppd corner.

vsupply vdd 0 {vdd}
vaon aon 0 {vdd}
vloads loadsupply 0 {vdd}

* receiver reference, a PMOS mirror on its own always-on supply
iref refdiode 0 20u
xbenchdiode refdiode refdiode aon aon sg13_lv_pmos w=4u l=0.5u
xbenchmirror pinfeed refdiode aon aon sg13_lv_pmos w=4u l=0.5u
vpin pinfeed ibias 0

* pd with a 100 ps edge from a 1 k source
vpdsrc pdsrc 0 pulse({vdd} 0 200n 100p 100p 1 2)
rpd pdsrc pd 1k

xbias ibias pd bn_gm bn_q bn_buf vg_in vg_in vdd 0 gustel_bias

* line loads, drains on their own vdd
xgmtail loadsupply bn_gm gmsrc 0 sg13_lv_nmos w=80u l=0.5u ng=8
vgmtail gmsrc 0 0
xqtail loadsupply bn_q qsrc 0 sg13_lv_nmos w=215u l=0.5u ng=20
vqtail qsrc 0 0
xbuftail loadsupply bn_buf bufsrc 0 sg13_lv_nmos w=200u l=0.5u ng=20
vbuftail bufsrc 0 0

* 10u probes at a 0.3 V drain for the line convention
vprobe probedrain 0 0.3
xgmprobe probedrain bn_gm gmprobe 0 sg13_lv_nmos w=10u l=0.5u
vgmprobe gmprobe 0 0
xqprobe probedrain bn_q qprobe 0 sg13_lv_nmos w=10u l=0.5u
vqprobe qprobe 0 0
xbufprobe probedrain bn_buf bufprobe 0 sg13_lv_nmos w=10u l=0.5u
vbufprobe bufprobe 0 0

* input pair gates, 5 k into 1 pF coupling and 75 fF of gate
rvgp vg_in gatep 5k
cvgp gatep 0 1.08p
rvgn vg_in gaten 5k
cvgn gaten 0 1.08p

* trapezoidal integration leaves a lasting offset in the branch currents after
* the wake-up step, gear does not
.options method=gear
.save all @n.xbias.xqdiode.nsg13_lv_nmos[ids]

.control
tran 10p 600n 0 100p
* a failed meas leaves its vector alone, so every figure starts at a sentinel
let vgm = -999
let vq = -999
let vbuf = -999
let vvgin = -999
let vpin = -999
let gm_density = -999
let q_density = -999
let buf_density = -999
let gm_tail_final = -999
let q_tail_final = -999
let buf_tail_final = -999
let supply_active = -999
let supply_off = -999
let pin_off = -999
let vpin_pd = -999
let gm_peak = -999
let q_peak = -999
let buf_peak = -999
let line_final = -999
let tgm = -999
let tq = -999
let tbuf = -999
let tvg = -999
let tgate = -999
let igm = i(vgmtail)
let iq = i(vqtail)
let ibuf = i(vbuftail)
let isupply = -i(vsupply)
let ipin = i(vpin)

meas tran vgm find v(bn_gm) at=600n
meas tran vq find v(bn_q) at=600n
meas tran vbuf find v(bn_buf) at=600n
meas tran vvgin find v(vg_in) at=600n
meas tran vpin find v(ibias) at=600n
meas tran gm_density find i(vgmprobe) at=600n
meas tran q_density find i(vqprobe) at=600n
meas tran buf_density find i(vbufprobe) at=600n
meas tran gm_tail_final find igm at=600n
meas tran q_tail_final find iq at=600n
meas tran buf_tail_final find ibuf at=600n
meas tran line_final find @n.xbias.xqdiode.nsg13_lv_nmos[ids] at=600n
meas tran supply_active avg isupply from=500n to=600n
meas tran supply_off avg isupply from=150n to=190n
meas tran pin_off avg ipin from=150n to=190n
meas tran vpin_pd find v(ibias) at=190n
meas tran gm_peak max igm from=200n to=600n
meas tran q_peak max iq from=200n to=600n
meas tran buf_peak max ibuf from=200n to=600n

let gm_lo = 0.99*vgm
meas tran tgm when v(bn_gm)=gm_lo cross=last
let q_lo = 0.99*vq
meas tran tq when v(bn_q)=q_lo cross=last
let buf_lo = 0.99*vbuf
meas tran tbuf when v(bn_buf)=buf_lo cross=last
let vg_lo = 0.99*vvgin
meas tran tvg when v(vg_in)=vg_lo cross=last
meas tran tgate when v(gatep)=vg_lo cross=last

set failed = 0
if vgm = -999
  echo "missed vgm"
  set failed = 1
end
if vq = -999
  echo "missed vq"
  set failed = 1
end
if vbuf = -999
  echo "missed vbuf"
  set failed = 1
end
if vvgin = -999
  echo "missed vvgin"
  set failed = 1
end
if vpin = -999
  echo "missed vpin"
  set failed = 1
end
if gm_density = -999
  echo "missed gm_density"
  set failed = 1
end
if q_density = -999
  echo "missed q_density"
  set failed = 1
end
if buf_density = -999
  echo "missed buf_density"
  set failed = 1
end
if gm_tail_final = -999
  echo "missed gm_tail_final"
  set failed = 1
end
if q_tail_final = -999
  echo "missed q_tail_final"
  set failed = 1
end
if buf_tail_final = -999
  echo "missed buf_tail_final"
  set failed = 1
end
if supply_active = -999
  echo "missed supply_active"
  set failed = 1
end
if supply_off = -999
  echo "missed supply_off"
  set failed = 1
end
if pin_off = -999
  echo "missed pin_off"
  set failed = 1
end
if vpin_pd = -999
  echo "missed vpin_pd"
  set failed = 1
end
if gm_peak = -999
  echo "missed gm_peak"
  set failed = 1
end
if q_peak = -999
  echo "missed q_peak"
  set failed = 1
end
if buf_peak = -999
  echo "missed buf_peak"
  set failed = 1
end
if line_final = -999
  echo "missed line_final"
  set failed = 1
end
if tgm = -999
  echo "missed tgm"
  set failed = 1
end
if tq = -999
  echo "missed tq"
  set failed = 1
end
if tbuf = -999
  echo "missed tbuf"
  set failed = 1
end
if tvg = -999
  echo "missed tvg"
  set failed = 1
end
if tgate = -999
  echo "missed tgate"
  set failed = 1
end

echo "bn_gm_v = $&vgm"
echo "bn_q_v = $&vq"
echo "bn_buf_v = $&vbuf"
echo "vg_in_v = $&vvgin"
echo "ibias_v = $&vpin"
let x = gm_density*1e5
echo "bn_gm_ua_per_um = $&x"
let x = q_density*1e5
echo "bn_q_ua_per_um = $&x"
let x = buf_density*1e5
echo "bn_buf_ua_per_um = $&x"
let x = gm_tail_final*1e6
echo "gm_tail_ua = $&x"
let x = q_tail_final*1e6
echo "q_tail_ua = $&x"
let x = buf_tail_final*1e6
echo "buf_tail_ua = $&x"
let x = (gm_peak/gm_tail_final - 1)*100
echo "gm_overshoot_pct = $&x"
let x = (q_peak/q_tail_final - 1)*100
echo "q_overshoot_pct = $&x"
let x = (buf_peak/buf_tail_final - 1)*100
echo "buf_overshoot_pct = $&x"
let x = (tgm - 200n)*1e9
echo "bn_gm_settle_ns = $&x"
let x = (tq - 200n)*1e9
echo "bn_q_settle_ns = $&x"
let x = (tbuf - 200n)*1e9
echo "bn_buf_settle_ns = $&x"
let x = (tvg - 200n)*1e9
echo "vg_in_settle_ns = $&x"
let x = (tgate - 200n)*1e9
echo "gate_settle_ns = $&x"
let x = supply_active*1e6
echo "idd_ua = $&x"
let x = supply_off*1e9
echo "idd_pd_na = $&x"
let x = pin_off*1e9
echo "ipin_pd_na = $&x"
echo "ibias_pd_v = $&vpin_pd"
let x = line_final*1e6
echo "q_line_ua = $&x"

* bn_q line current over supply at 27 C
* Figures are kept in variables, because destroy clears the vectors of every run.
set temp = 27
foreach volts 1.08 1.20 1.32
  alter vsupply dc = $volts
  alter vloads dc = $volts
  alter @vpdsrc[pulse] = [ $volts 0 20n 100p 100p 1 2 ]
  tran 1n 600n
  let line = -999
  meas tran line find @n.xbias.xqdiode.nsg13_lv_nmos[ids] at=600n
  if line <= 0
    echo "missed the line current at $volts V"
    set failed = 1
  end
  let line = line*1e6
  set line$volts = "$&line"
  destroy all
end
echo "q_line_108_ua = $line1.08"
echo "q_line_132_ua = $line1.32"
let x = ($line1.32 - $line1.08)/$line1.20/2.4*100
echo "q_line_supply_pct_per_100mv = $&x"

* bn_q line shape at 1.20 V for each rppd corner
* The sheet resistance is changed in place, so the MOS process stays the corner's own.
alter vsupply dc = 1.2
alter vloads dc = 1.2
alter @vpdsrc[pulse] = [ 1.2 0 20n 100p 100p 1 2 ]
foreach sheet 234 260 286
  alterparam rsh_rppd = $sheet
  reset
  foreach celsius -20 27 85
    set temp = $celsius
    tran 1n 600n
    let line = -999
    meas tran line find @n.xbias.xqdiode.nsg13_lv_nmos[ids] at=600n
    if line <= 0
      echo "missed the line current at $celsius C and $sheet ohm/sq"
      set failed = 1
    end
    let line = line*1e6
    set line$celsius = "$&line"
    destroy all
  end
  echo "q_line_cold_ua_rppd$sheet = $line-20"
  echo "q_line_27_ua_rppd$sheet = $line27"
  echo "q_line_hot_ua_rppd$sheet = $line85"
  let x = $line-20/$line27
  echo "q_shape_cold_rppd$sheet = $&x"
  let x = $line85/$line27
  echo "q_shape_hot_rppd$sheet = $&x"
end

if $failed > 0
  echo "gustel_bias deck missed a measurement"
  quit 1
end
.endc
.end
