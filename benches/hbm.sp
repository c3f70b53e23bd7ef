* hbm.sp  +1 kV and -1 kV HBM on RFIN, unpowered

.include design/core.spice
.include design/ribtankdriver.spice

* standard network: 100 pF at 1 kV, 1500 ohm with 1 pF across, 7.5 uH, 10 pF at the pin
.subckt hbm_network pin gnd vzap=1000
Chbm  hv    gnd 100p ic={vzap}
Rhbm  hv    mid 1500
Cpar  hv    mid 1p
Lhbm  mid   pin 7.5u
Cpin  pin   gnd 10p
.ends

* positive and negative zap, GND grounded and every other pin open
Xpos  rf_pos 0 hbm_network vzap=1000
Xdutp rf_pos out_pos vcc_pos 0 0 en_pos iref_pos ribtankdriver
Xneg  rf_neg 0 hbm_network vzap=-1000
Xdutn rf_neg out_neg vcc_neg 0 0 en_neg iref_neg ribtankdriver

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
