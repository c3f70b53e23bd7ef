* function.sp  amplifies 2.45 GHz after EN rises

.include design/core.spice
.include design/ribtankdriver.spice

.param f0  = 2.45e9
.param pav = -20

* supply and reference, EN low until 20 ns then a 1 ns edge
Vvcc  vcc    0  {vdd}
Ven   en_src 0  pwl(0 0 20n 0 21n {vdd})
Ren   en_src en 1k
* 200 uA reference with 1 Mohm beside it and 2.0 V of compliance
Biref 0 iref i = 200u * 0.5 * (1 - tanh((v(iref) - 2.025) / 5m))
Riref iref 0 1meg

* -20 dBm available from a 50 ohm source, on from t = 0
Vsrc  src 0 sin(0 {sqrt(8 * 50 * 1m * pow(10, pav / 10))} {f0})
Rsrc  src rfin 50
Rload rfout 0 50

Xdut rfin rfout vcc 0 en iref ribtankdriver

.control
save time v(rfout)
tran 8p 120n
write function.raw
.endc
.end
