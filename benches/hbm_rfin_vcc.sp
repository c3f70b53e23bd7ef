* hbm_rfin_vcc.sp  +1 kV and -1 kV HBM on RFIN against VCC, unpowered

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/zap.inc

* VCC is the tester's return. The ground pins are open: they meet only on
* the floating paddle, so the discharge reaches vss through the supply
* clamp, vss_out and the paddle.
Xpos    rf_pos 0 hbm_network vzap=1000
Xgndp   vss_p  vss_out_p paddle_p ground_wires
Xdutp   rf_pos out_pos 0 vss_p vss_out_p en_pos iref_pos ribtankdriver
Xneg    rf_neg 0 hbm_network vzap=-1000
Xgndn   vss_n  vss_out_n paddle_n ground_wires
Xdutn   rf_neg out_neg 0 vss_n vss_out_n en_neg iref_neg ribtankdriver

* same network into a short for the waveform check
Xcal   short 0 hbm_network vzap=1000
Vshort short 0 0

.control
save time v(rf_pos) v(rf_neg) i(vshort) v(vss_p) v(vss_n)
+ v(xdutp.xcore.int) v(xdutp.in) v(xdutn.xcore.int) v(xdutn.in)
* every node starts at zero, only the network's capacitor is charged
tran 1n 2u 0 2n uic
* driver base against its own ground pin, and its collector-base
let vbase_pos = v(xdutp.in) - v(vss_p)
let vbase_neg = v(xdutn.in) - v(vss_n)
let vcb_pos = v(xdutp.xcore.int) - v(xdutp.in)
let vcb_neg = v(xdutn.xcore.int) - v(xdutn.in)
write hbm_rfin_vcc.raw time i(vshort) vbase_pos vbase_neg vcb_pos vcb_neg v(rf_pos) v(rf_neg)
.endc
.end
