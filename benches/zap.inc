* ------------------------------------------------------------------------
* zap.inc  HBM network and the ground wire groups of the zap testbenches
* ------------------------------------------------------------------------

* standard network: 100 pF at vzap, 1500 ohm with 1 pF across, 7.5 uH,
* 10 pF at the pin
.subckt hbm_network pin ret vzap=1000
Chbm  hv    ret 100p ic={vzap}
Rhbm  hv    mid 1500
Cpar  hv    mid 1p
Lhbm  mid   pin 7.5u
Cpin  pin   ret 10p
.ends hbm_network

* GND and GND_OUT, three wires each, meet only on the paddle, as in the
* package testbenches
.subckt ground_wires vss vss_out paddle
Lgnd1     vss      gnd1      0.3n
Lgnd2     vss      gnd2      0.3n
Lgnd3     vss      gnd3      0.3n
Rgnd1     gnd1     paddle    50m
Rgnd2     gnd2     paddle    50m
Rgnd3     gnd3     paddle    50m
Kgnd12    Lgnd1    Lgnd2     0.3
Kgnd13    Lgnd1    Lgnd3     0.3
Kgnd23    Lgnd2    Lgnd3     0.3

Lgnd_out1 vss_out  gnd_out1  0.3n
Lgnd_out2 vss_out  gnd_out2  0.3n
Lgnd_out3 vss_out  gnd_out3  0.3n
Rgnd_out1 gnd_out1 paddle    50m
Rgnd_out2 gnd_out2 paddle    50m
Rgnd_out3 gnd_out3 paddle    50m
Kout12    Lgnd_out1 Lgnd_out2 0.3
Kout13    Lgnd_out1 Lgnd_out3 0.3
Kout23    Lgnd_out2 Lgnd_out3 0.3
.ends ground_wires
