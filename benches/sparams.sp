* sparams.sp  two-port S-parameters of the whole amplifier

.include design/core.spice
.include build/xschem/tank.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

* supply, enable and reference
Vvcc  vcc    0  {vdd}
Ven   en_src 0  {vdd}
Ren   en_src en 1k
Xiref iref 0 iref_source

* 50 ohm ports
V1 rfin  0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

Xdut rfin rfout vcc 0 0 en iref ribtankdriver

.control
sp lin 81 2.40e9 2.48e9
write sp_band.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
sp dec 40 0.1e9 40e9
write sp_wide.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
