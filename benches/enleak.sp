* enleak.sp  EN pin current with EN and VCC at the supply

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

Vvcc  vcc 0 {vdd}
Ven   en  0 {vdd}
Xiref iref 0 iref_source

Rin   rfin  0 50
Rload rfout 0 50

Xdut rfin rfout vcc 0 0 en iref ribtankdriver

.control
save time i(ven)
tran 100p 50n
let leak = -i(ven)
meas tran leak_a avg leak from=40n to=50n
let leak_ua = leak_a * 1e6
echo "leak_ua = $&leak_ua"
.endc
.end
