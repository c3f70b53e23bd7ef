* coupling.sp  S-parameters in the package with capacitance added between the pins

.include design/core.spice
.include design/ribtankdriver.spice
.include design/pad.spice
.include benches/reference.inc

* added capacitance, each swept alone from 0 with the others at 0
.param c_ground  = 0
.param c_vcc_vss = 0
.param c_vcc_out = 0

* the paddle is the bench ground, as in sparams_package.sp
Vpaddle paddle 0 0
.include benches/package.inc

Cground  vss vss_out {c_ground}
Cvcc_vss vcc vss     {c_vcc_vss}
Cvcc_out vcc vss_out {c_vcc_out}

* 50 ohm ports returned to the paddle
V1 rfin  0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 81 2.40e9 2.48e9
write sp_band.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
sp dec 100 0.1e9 40e9
write sp_wide.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
