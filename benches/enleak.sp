* enleak.sp  EN pin current with EN and VCC at the supply

.include design/core.spice
.include design/ribtankdriver.spice

Vvcc  vcc 0 {vdd}
Ven   en  0 {vdd}
* 200 uA reference with 1 Mohm beside it and 2.0 V of compliance
Biref 0 iref i = 200u * 0.5 * (1 - tanh((v(iref) - 2.025) / 5m))
Riref iref 0 1meg

Rin   rfin  0 50
Rload rfout 0 50

Xdut rfin rfout vcc 0 en iref ribtankdriver

.control
save time i(ven)
tran 100p 50n
let leak = -i(ven)
meas tran leak_a avg leak from=40n to=50n
let leak_ua = leak_a * 1e6
echo "leak_ua = $&leak_ua"
.endc
.end
