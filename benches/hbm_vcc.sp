* hbm_vcc.sp  +1 kV and -1 kV HBM on VCC against the ground pins, unpowered

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/zap.inc

* zap on VCC, both ground pin groups on the grounded paddle, every other
* pin open
Xpos    vcc_pos 0 hbm_network vzap=1000
Xgndp   vss_p   vss_out_p 0 ground_wires
Xdutp   rf_pos  out_pos vcc_pos vss_p vss_out_p en_pos iref_pos ribtankdriver
Xneg    vcc_neg 0 hbm_network vzap=-1000
Xgndn   vss_n   vss_out_n 0 ground_wires
Xdutn   rf_neg  out_neg vcc_neg vss_n vss_out_n en_neg iref_neg ribtankdriver

* same network into a short for the waveform check
Xcal   short 0 hbm_network vzap=1000
Vshort short 0 0

.control
save time v(vcc_pos) v(vcc_neg) i(vshort)
+ v(xdutp.xcore.int) v(xdutp.in) v(xdutn.xcore.int) v(xdutn.in)
* every node starts at zero, only the network's capacitor is charged. The
* step is held to 1 ns: with 2 ns a clamp that lets go too early (the
* timer-capacitor fault) stopped the run at 105 C with a time step too small.
tran 0.5n 2u 0 1n uic
let vcb_pos = v(xdutp.xcore.int) - v(xdutp.in)
let vcb_neg = v(xdutn.xcore.int) - v(xdutn.in)
write hbm_vcc.raw time v(vcc_pos) v(vcc_neg) i(vshort) vcb_pos vcb_neg
.endc
.end
