* compression.sp  stepped-power compression at 2.45 GHz

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

.param f0     = 2.45e9
.param tstep  = {40 / f0}
.param pstart = -30
.param pstep  = 1
.param nsteps = 37

* supply, enable and reference
Vvcc   vcc    0  {vdd}
Ven    en_src 0  {vdd}
Ren    en_src en 1k
Xiref  iref_src 0 iref_source
Viref  iref_src iref 0

Xdut rfin rfout vcc 0 0 en iref ribtankdriver

.include benches/stepped_power.inc

.control
* the emitter and collector currents at the end are the branch currents of
* the layout's current-density table (tools/current_density.py)
save time v(pav) v(rfin) v(rfout) i(vsense) v(vcc) i(vvcc) v(iref) i(viref)
+ v(xdut.in) v(xdut.xcore.int) v(xdut.xcore.xdriver_e)
+ v(xdut.xcore.vb_out) v(xdut.xcore.vcas) v(xdut.coll)
+ v(xdut.xcore.xoutput_m1) v(xdut.xcore.xoutput_m2) v(xdut.xcore.xoutput_m3) v(xdut.xcore.xoutput_m4)
+ v(xdut.xcore.xoutput_e1) v(xdut.xcore.xoutput_e2) v(xdut.xcore.xoutput_e3) v(xdut.xcore.xoutput_e4)
+ v(xdut.xcore.xoutput_bt1) v(xdut.xcore.xoutput_bt2) v(xdut.xcore.xoutput_bt3) v(xdut.xcore.xoutput_bt4)
+ @q.xdut.xcore.xoutput_xq5.qnpn13g2[ib] @q.xdut.xcore.xoutput_xq6.qnpn13g2[ib]
+ @q.xdut.xcore.xoutput_xq7.qnpn13g2[ib] @q.xdut.xcore.xoutput_xq8.qnpn13g2[ib]
+ @q.xdut.xcore.xoutput_xq1.qnpn13g2[ie] @q.xdut.xcore.xoutput_xq2.qnpn13g2[ie]
+ @q.xdut.xcore.xoutput_xq3.qnpn13g2[ie] @q.xdut.xcore.xoutput_xq4.qnpn13g2[ie]
+ @q.xdut.xcore.xoutput_xq5.qnpn13g2[ic] @q.xdut.xcore.xoutput_xq6.qnpn13g2[ic]
+ @q.xdut.xcore.xoutput_xq7.qnpn13g2[ic] @q.xdut.xcore.xoutput_xq8.qnpn13g2[ic]
+ @q.xdut.xcore.xdriver_xq1.qnpn13g2[ic] @q.xdut.xcore.xdriver_xq1.qnpn13g2[ie]
+ @q.xdut.xcore.xbias_xq2.qnpn13g2[ie] @q.xdut.xcore.xbias_xq3.qnpn13g2[ic] @q.xdut.xcore.xbias_xq3.qnpn13g2[ie]
+ @q.xdut.xcore.xbias_xq4.qnpn13g2[ic] @q.xdut.xcore.xbias_xq4.qnpn13g2[ie]
run
write compression.raw
.endc
.end
