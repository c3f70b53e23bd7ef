* hbm.sp  +1 kV and -1 kV HBM on RFIN, unpowered

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/zap.inc

* positive and negative zap against the ground pins, which reach the
* grounded paddle through their wires, every other pin open
Xpos    rf_pos 0 hbm_network vzap=1000
Xgndp   vss_p  vss_out_p 0 ground_wires
Xdutp   rf_pos out_pos vcc_pos vss_p vss_out_p en_pos iref_pos ribtankdriver
Xneg    rf_neg 0 hbm_network vzap=-1000
Xgndn   vss_n  vss_out_n 0 ground_wires
Xdutn   rf_neg out_neg vcc_neg vss_n vss_out_n en_neg iref_neg ribtankdriver

* same network into a short for the waveform check
Xcal  short 0 hbm_network vzap=1000
Vshort short 0 0

.control
save time v(xdutp.in) v(xdutn.in) i(vshort)
* every node starts at zero, only the network's capacitor is charged
tran 50p 400n uic
write hbm.raw
.endc
.end
