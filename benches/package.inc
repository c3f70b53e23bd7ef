* ------------------------------------------------------------------------
* package.inc  bond wires and pads, pins returned to the paddle
* ------------------------------------------------------------------------

* VCC through its 1 nH bond wire
Vvcc     vcc_src paddle  {vdd}
Lvcc     vcc_src vcc     1n
Ven      en_src  paddle  {vdd}
Ren      en_src  en      1k
Xiref    iref    paddle  iref_source

* ground pin groups, pads in the order GND1 GND2 GND3 GND_OUT1 GND_OUT2
* GND_OUT3 along the die edge, each pad with its own wire to the paddle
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

* pads over the substrate, which is vss_out. The GND_OUT pads' plates are
* vss_out themselves and add nothing.
Xpad_gnd1  vss   vss_out pad
Xpad_gnd2  vss   vss_out pad
Xpad_gnd3  vss   vss_out pad
Xpad_rfin  rfin  vss_out pad
Xpad_rfout rfout vss_out pad
Xpad_vcc   vcc   vss_out pad
Xpad_en    en    vss_out pad
Xpad_iref  iref  vss_out pad

Xdut rfin rfout vcc vss vss_out en iref ribtankdriver
