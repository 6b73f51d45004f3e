gustel_gm transconductance, tail current and output admittance check
* lp/ln sit on ideal 0 V AC shorts at vdd, so the AC current into them is the
* short-circuit output current

vsupply vdd 0 {vdd}
vpd pd 0 0

* bias from bench replicas of the bias block branches
ibn vdd bn_gm 100u
xbndiode bn_gm bn_gm 0 0 sg13_lv_nmos w=10u l=0.5u
ivg vdd vg_in 40u
xvgreplica vg_in vg_in vgsource 0 sg13_lv_nmos w=4u l=0.13u
xvgres vgsource 0 0 rppd w=0.5u l=13u b=0

* 100 ohm differential source
vsrcp srcp 0 dc 0.6 ac 0.5
vsrcn srcn 0 dc 0.6 ac -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* tank side held at vdd
vlp lp 0 dc {vdd} ac 0
vln ln 0 dc {vdd} ac 0

xgm inp inn lp ln bn_gm vg_in pd vdd 0 gustel_gm

.control
op
let x = v(xgm.taildrain) - @n.xgm.xtail.nsg13_lv_nmos[vdss]
echo "tail_margin_v = $&x"
let x = v(xgm.casp) - v(xgm.common) - @n.xgm.xpairp.nsg13_lv_nmos[vdss]
echo "pair_margin_v = $&x"
let x = @n.xgm.xpairp.nsg13_lv_nmos[gm]*1e3
echo "gm_device_ms = $&x"

tran 0.1n 100n
meas tran itail avg i(vlp) from=80n to=100n
meas tran itailn avg i(vln) from=80n to=100n
let x = -(itail + itailn)*1e3
echo "tail_ma = $&x"

* transconductance, input pins to short-circuit tank current
ac lin 1 2.44g 2.44g
let idiff = (i(vln) - i(vlp))/2
let vin = v(inp) - v(inn)
let gmdiff = mag(idiff/vin)*1e3
echo "gm_diff_ms = $&gmdiff"

* output admittance, inputs quiet into the source
alter vsrcp acmag=0
alter vsrcn acmag=0
alter vlp acmag=0.5
alter vln acmag=-0.5
ac lin 1 2.44g 2.44g
let ydiff = -(i(vlp) - i(vln))/2
let yside = -i(vlp)/0.5
let gout = real(ydiff)*1e3
let cside = imag(yside)/(2*pi*2.44e9)*1e15
let cdiff = imag(ydiff)/(2*pi*2.44e9)*1e15
echo "gout_diff_ms = $&gout"
echo "c_side_ff = $&cside"
echo "c_diff_ff = $&cdiff"

* coupling corner, gate over source
alter vsrcp acmag=0.5
alter vsrcn acmag=-0.5
alter vlp acmag=0
alter vln acmag=0
ac dec 20 1meg 10g
let gain = mag((v(xgm.gatep) - v(xgm.gaten))/(v(srcp) - v(srcn)))
meas ac fcorner when gain=0.7071 cross=1
meas ac gate_loss find gain at=2.44g
let x = fcorner/1e6
echo "corner_mhz = $&x"
let x = db(gate_loss)
echo "gate_loss_db = $&x"
.endc
.end
