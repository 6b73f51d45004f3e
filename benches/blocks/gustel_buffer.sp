gustel_buffer gain, input admittance, supply and power-down current check

vsupply vdd 0 {vdd}
vbench benchsupply 0 {vdd}

* power-down asserted at 200 ns
vpd pd 0 pulse(0 {vdd} 200n 100p 100p 1 2)

* bn_buf from a bench line diode, pulled to vss with pd as the bias block does
ibn benchsupply bn_buf 100u
xbndiode bn_buf bn_buf 0 0 sg13_lv_nmos w=10u l=0.5u
xbnclamp bn_buf pd 0 0 sg13_lv_nmos w=1u l=0.13u

* tank side, at vdd with a 1 V differential AC drive
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac -0.5

xbuffer lp ln outp outn bn_buf pd vdd 0 gustel_buffer

* mixer-input model
xloadp outp 0 cap_cmim w=11.5u l=11.5u
xloadn outn 0 cap_cmim w=11.5u l=11.5u
xloadr outp outn 0 rppd w=1u l=7.4u b=0

.options method=gear

.control
op
let x = v(outp)
echo "out_dc_v = $&x"
let x = v(outp) - @n.xbuffer.xsinkp.nsg13_lv_nmos[vdss]
echo "sink_margin_v = $&x"
let x = v(xbuffer.drainp) - v(outp) - @n.xbuffer.xfollowp.nsg13_lv_nmos[vdss]
echo "follower_margin_v = $&x"

tran 0.5n 2u
meas tran idd avg i(vsupply) from=150n to=190n
meas tran idd_pd avg i(vsupply) from=1.5u to=2u
meas tran itank_pd avg i(vlp) from=1.5u to=2u
let x = -idd*1e3
echo "idd_ma = $&x"
let x = -idd_pd*1e9
echo "idd_pd_na = $&x"
let x = -2*itank_pd*1e9
echo "itank_pd_na = $&x"

ac lin 1 2.44g 2.44g
let vin = v(lp) - v(ln)
let gain = db((v(outp) - v(outn))/vin)
echo "gain_db = $&gain"
let yin = -(i(vlp) - i(vln))/2/vin
let gin = real(yin)*1e3
let cin = imag(-i(vlp)/v(lp))/(2*pi*2.44e9)*1e15
echo "gin_diff_ms = $&gin"
echo "cin_side_ff = $&cin"

.endc
.end
