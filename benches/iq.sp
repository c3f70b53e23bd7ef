* iq.sp  quiescent current, IREF pin and bias Vce, enabled from t = 0

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

* Supply, enable and reference on from the operating point. A supply that
* steps up from zero fires the supply clamp, which then draws far more than
* the amplifier for about 2 us (the powerup testbench runs the rated ramp).
Vvcc  vcc    0  {vdd}
Ven   en_src 0  {vdd}
Ren   en_src en 1k
Xiref iref 0 iref_source

* RF ports, no signal
Rin   rfin  0 50
Rload rfout 0 50

* 1 mA, 100 ps kick into the output once the bias has settled
Ikick 0 rfout pulse(0 1m 150n 50p 50p 100p 1)

Xdut rfin rfout vcc 0 0 en iref ribtankdriver

.control
save time v(rfout) i(vvcc) v(iref)
+ v(xdut.xcore.xbias_refc) v(xdut.xcore.xbias_eref) v(xdut.xcore.xbias_hc) v(xdut.xcore.xbias_bint)
+ v(xdut.xcore.xbias_csc) v(xdut.xcore.xbias_ecs)
+ @q.xdut.xcore.xoutput_xq1.qnpn13g2[ic] @q.xdut.xcore.xoutput_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xoutput_xq3.qnpn13g2[ic] @q.xdut.xcore.xoutput_xq4.qnpn13g2[ic]
tran 10p 200n

* settled bias, before the kick
let supply = -i(vvcc)
let vce_reference = v(xdut.xcore.xbias_refc) - v(xdut.xcore.xbias_eref)
let vce_helper = v(xdut.xcore.xbias_hc) - v(xdut.xcore.xbias_bint)
let vce_sink = v(xdut.xcore.xbias_csc) - v(xdut.xcore.xbias_ecs)
meas tran iq_a avg supply from=130n to=140n
meas tran iref_pin_v avg v(iref) from=130n to=140n
meas tran vce_reference_v avg vce_reference from=130n to=140n
meas tran vce_helper_v avg vce_helper from=130n to=140n
meas tran vce_sink_v avg vce_sink from=130n to=140n
meas tran ic1 avg @q.xdut.xcore.xoutput_xq1.qnpn13g2[ic] from=130n to=140n
meas tran ic2 avg @q.xdut.xcore.xoutput_xq2.qnpn13g2[ic] from=130n to=140n
meas tran ic3 avg @q.xdut.xcore.xoutput_xq3.qnpn13g2[ic] from=130n to=140n
meas tran ic4 avg @q.xdut.xcore.xoutput_xq4.qnpn13g2[ic] from=130n to=140n
let iq_ma = iq_a * 1000

* output cells' sharing
let cell_mean = (ic1 + ic2 + ic3 + ic4) / 4
let cell_high = ic1
if ic2 > cell_high
  let cell_high = ic2
end
if ic3 > cell_high
  let cell_high = ic3
end
if ic4 > cell_high
  let cell_high = ic4
end
let cell_share_max = cell_high / cell_mean
let bias_vce_max_v = vce_reference_v
if vce_helper_v > bias_vce_max_v
  let bias_vce_max_v = vce_helper_v
end
if vce_sink_v > bias_vce_max_v
  let bias_vce_max_v = vce_sink_v
end
echo "iq_ma = $&iq_ma"
echo "bias_vce_max_v = $&bias_vce_max_v"
echo "cell_share_max = $&cell_share_max"
write iq.raw time v(rfout)
.endc
.end
