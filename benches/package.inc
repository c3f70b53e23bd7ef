* ------------------------------------------------------------------------
* package.inc  supply, enable and reference returned to the paddle
* ------------------------------------------------------------------------

* VCC through its 1 nH bond wire, each ground pin through its own 0.3 nH
Vvcc     vcc_src paddle  {vdd}
Lvcc     vcc_src vcc     1n
Lgnd     vss     paddle  0.3n
Lgnd_out vss_out paddle  0.3n
Ven      en_src  paddle  {vdd}
Ren      en_src  en      1k
Xiref    iref    paddle  iref_source

Xdut rfin rfout vcc vss vss_out en iref ribtankdriver
