* ------------------------------------------------------------------------
* core.spice  driver, output stage, bias, clamps and supply
* ------------------------------------------------------------------------

* Input side on vss, output side on vss_out. The two grounds meet only on
* the package's paddle, and the substrate is vss_out.
.subckt core vcc vss vss_out en iref in coll out

* signal path
Xdriver  in  int  vb_drv vccf vss vss_out         driver
Xoutput  int coll out    vb_out vcas vss_out      output

* bias and enable
Xbias    iref en_int vb_drv vb_out vcas vccf vss vss_out  bias
Xenclamp en   en_int vcc vss vss_out              enclamp

* decoupling, and the filtered feed of the driver and bias
Xsupply  vcc  vccf vss_out                        supply

* supply clamp, on GND_OUT only
Xclamp   vcc  vss_out                             clamp

.ends core
