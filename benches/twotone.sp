* twotone.sp  two tones 1 MHz apart, 10 dB below input P1dB

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

.param f1    = 2.4495e9
.param f2    = 2.4505e9
* input P1dB at tt is -11.8 dBm (compression testbench, schematic), so each
* tone at -22 dBm sits 10.2 dB below it
.param ptone = -22

Vvcc  vcc    0  {vdd}
Ven   en_src 0  {vdd}
Ren   en_src en 1k
Xiref iref 0 iref_source

Vsrc1 src  mid sin(0 {sqrt(8 * 50 * 1m * pow(10, ptone / 10))} {f1})
Vsrc2 mid  0   sin(0 {sqrt(8 * 50 * 1m * pow(10, ptone / 10))} {f2})
Rsrc  src  rfin 50
Rload rfout 0 50

Xdut rfin rfout vcc 0 0 en iref ribtankdriver

.control
save time v(rfout)
tran 10p 2.5u
write twotone.raw
.endc
.end
