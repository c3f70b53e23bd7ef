* drawn_loop.sp  packaged S-parameters swept to 40 GHz for the bypass loops

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

* supply from an ideal source through 1 nH, the ground pin through 0.3 nH
Vvcc   vcc_src 0       {vdd}
Lvcc   vcc_src vcc     1n
Lvss   vss     0       0.3n
Ven    en_src  0       {vdd}
Ren    en_src  en      1k
Xiref  iref    0       iref_source

* ports on the amplifier's own ground pin, as in sparams_package.sp
V1 rfin  vss dc 0 ac 1 portnum 1 z0 50
V2 rfout vss dc 0 ac 1 portnum 2 z0 50

Xdut rfin rfout vcc vss en iref ribtankdriver

.control
sp lin 81 2.40e9 2.48e9
write sp_band.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
sp dec 40 0.1e9 40e9
write sp_wide.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
