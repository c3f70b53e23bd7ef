* compression.sp  stepped-power compression at 2.45 GHz

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

.param f0     = 2.45e9
.param tstep  = {40 / f0}
.param pstart = -30
.param nsteps = 37

* supply, enable and reference
Vvcc   vcc    0  {vdd}
Ven    en_src 0  {vdd}
Ren    en_src en 1k
Xiref  iref_src 0 iref_source
Viref  iref_src iref 0

* available power staircase in dBm, 1 dB a step, and the 50 ohm source it sets
Bpav   pav 0 v = {pstart} + min(floor(time / {tstep}), {nsteps - 1})
Bsrc   src 0 v = sqrt(8 * 50 * 1m * pow(10, v(pav) / 10)) * sin(2 * pi * {f0} * time)
Rsrc   src rf_s 50
Vsense rf_s rfin 0
Rload  rfout 0 50

Xdut rfin rfout vcc 0 en iref ribtankdriver

.tran 8p {nsteps * tstep}

.control
save time v(pav) v(rfin) v(rfout) i(vsense) v(vcc) i(vvcc) v(iref) i(viref)
+ v(xdut.in) v(xdut.xcore.int) v(xdut.xcore.xdriver_e)
+ v(xdut.xcore.vb_out) v(xdut.xcore.vcas) v(xdut.coll)
+ v(xdut.xcore.xoutput_m1) v(xdut.xcore.xoutput_m2) v(xdut.xcore.xoutput_m3) v(xdut.xcore.xoutput_m4)
+ v(xdut.xcore.xoutput_e1) v(xdut.xcore.xoutput_e2) v(xdut.xcore.xoutput_e3) v(xdut.xcore.xoutput_e4)
+ v(xdut.xcore.xoutput_bt1) v(xdut.xcore.xoutput_bt2) v(xdut.xcore.xoutput_bt3) v(xdut.xcore.xoutput_bt4)
+ @q.xdut.xcore.xoutput_xq5.qnpn13g2[ib] @q.xdut.xcore.xoutput_xq6.qnpn13g2[ib]
+ @q.xdut.xcore.xoutput_xq7.qnpn13g2[ib] @q.xdut.xcore.xoutput_xq8.qnpn13g2[ib]
run
write compression.raw
.endc
.end
