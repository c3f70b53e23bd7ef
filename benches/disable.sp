* disable.sp  supply current after EN falls from the on state

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

* EN low at the operating point, high from 20 ns, low again from 220 ns,
* each edge 10 ns through 1 kohm
Vvcc  vcc    0  {vdd}
Ven   en_src 0  pwl(0 0 20n 0 30n {vdd} 220n {vdd} 230n 0)
Ren   en_src en 1k
Xiref iref 0 iref_source

* RF ports, no signal
Rin   rfin  0 50
Rload rfout 0 50

Xdut rfin rfout vcc 0 0 en iref ribtankdriver

* Truncation error held tight: with the default trtol, some fast_hot seeds
* stopped with 'timestep too small' as the stages began to conduct.
.option trtol=1

.control
save time i(vvcc)
tran 10p 3.3u 0 500p

* off before the first edge, on, and 3 us after EN has fallen
let supply = -i(vvcc)
meas tran iq_before_a avg supply from=10n to=20n
meas tran iq_on_a avg supply from=200n to=220n
meas tran iq_after_a avg supply from=3.23u to=3.3u
let iq_before_ua = iq_before_a * 1e6
let iq_on_ma = iq_on_a * 1e3
let iq_disable_ua = iq_after_a * 1e6
echo "iq_before_ua = $&iq_before_ua"
echo "iq_on_ma = $&iq_on_ma"
echo "iq_disable_ua = $&iq_disable_ua"
.endc
.end
