* drawn_loop.sp  S-parameters in the package swept to 40 GHz for the bypass loops

.include design/core.spice
.include design/ribtankdriver.spice
.include design/pad.spice
.include benches/reference.inc

* the paddle is the bench ground, as in sparams_package.sp
Vpaddle paddle 0 0
.include benches/package.inc

* 50 ohm ports returned to the paddle
V1 rfin  0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 81 2.40e9 2.48e9
write sp_band.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
sp dec 40 0.1e9 40e9
write sp_wide.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
