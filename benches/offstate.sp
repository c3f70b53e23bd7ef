* offstate.sp  supply current with EN low

.include design/core.spice
.include design/ribtankdriver.spice

Vvcc  vcc    0  {vdd}
Ven   en_src 0  0
Ren   en_src en 1k
* 200 uA reference with 1 Mohm beside it and 2.0 V of compliance
Biref 0 iref i = 200u * 0.5 * (1 - tanh((v(iref) - 2.025) / 5m))
Riref iref 0 1meg

Rin   rfin  0 50
Rload rfout 0 50

Xdut rfin rfout vcc 0 en iref ribtankdriver

.control
save time i(vvcc)
tran 100p 100n
let supply = -i(vvcc)
meas tran iq_off_a avg supply from=80n to=100n
let iq_off_ua = iq_off_a * 1e6
echo "iq_off_ua = $&iq_off_ua"
.endc
.end
