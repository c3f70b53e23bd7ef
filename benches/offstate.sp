* offstate.sp  supply current with EN low

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

Vvcc  vcc    0  {vdd}
Ven   en_src 0  0
Ren   en_src en 1k
Xiref iref 0 iref_source

Rin   rfin  0 50
Rload rfout 0 50

Xdut rfin rfout vcc 0 0 en iref ribtankdriver

.control
save time i(vvcc)
tran 100p 100n
let supply = -i(vvcc)
meas tran iq_off_a avg supply from=80n to=100n
let iq_off_ua = iq_off_a * 1e6
echo "iq_off_ua = $&iq_off_ua"
.endc
.end
