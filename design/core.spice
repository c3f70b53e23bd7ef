* ------------------------------------------------------------------------
* core.spice  driver, output stage, bias, enable clamp and supply
* ------------------------------------------------------------------------

* Input side on vss, output side on vss_out. The two grounds meet only on
* the package's paddle, and the substrate is vss.
.subckt core vcc vss vss_out en iref in coll out

* signal path
Xdriver  in  int  vb_drv vccf vss                 driver
Xoutput  int coll out    vb_out vcas vcc vss vss_out  output

* bias and enable
Xbias    iref en_int vb_drv vb_out vcas vccf vss  bias
Xenclamp en   en_int vcc vss                      enclamp

* decoupling, and the filtered feed of the driver and bias
Xsupply  vcc  vccf vss vss_out                    supply

.ends core
