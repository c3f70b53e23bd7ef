* ------------------------------------------------------------------------
* core.spice  driver, output stage, bias, enable clamp and supply
* ------------------------------------------------------------------------

.subckt core vcc vss en iref in coll out

* signal path
Xdriver  in  int  vb_drv vccf vss                 driver
Xoutput  int coll out    vb_out vcas vcc vss      output

* bias and enable
Xbias    iref en_int vb_drv vb_out vcas vccf vss  bias
Xenclamp en   en_int vcc vss                      enclamp

* decoupling, and the filtered feed of the driver and bias
Xsupply  vcc  vccf vss                            supply

.ends core
