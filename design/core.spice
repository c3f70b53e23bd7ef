* ------------------------------------------------------------------------
* core.spice  driver, output stage, bias and enable clamp
* ------------------------------------------------------------------------

.subckt core vcc gnd en iref in coll out

* signal path
Xdriver  in  int  vb_drv vcc  gnd                 driver
Xoutput  int coll out    vb_out vcas vcc gnd      output

* bias and enable
Xbias    iref en_int vb_drv vb_out vcas vcc gnd   bias
Xenclamp en   en_int vcc gnd                      enclamp

.ends core
