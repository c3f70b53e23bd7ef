* function.sp  amplifies 2.45 GHz after EN rises

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

.param f0  = 2.45e9
.param pav = -20

* supply and reference, EN low until 20 ns then a 1 ns edge
Vvcc  vcc    0  {vdd}
Ven   en_src 0  pwl(0 0 20n 0 21n {vdd})
Ren   en_src en 1k
Xiref iref 0 iref_source

* -20 dBm available from a 50 ohm source, on from t = 0
Vsrc  src 0 sin(0 {sqrt(8 * 50 * 1m * pow(10, pav / 10))} {f0})
Rsrc  src rfin 50
Rload rfout 0 50

Xdut rfin rfout vcc 0 0 en iref ribtankdriver

.control
save time v(rfout)
tran 8p 220n
write function.raw
.endc
.end
