* sparams_board.sp  S-parameters in the package on the board, ports on the board

.include design/core.spice
.include design/ribtankdriver.spice
.include design/pad.spice
.include benches/reference.inc

.param l_board  = 10p
.param k_ground = 0.1

* paddle to board ground, and the nearest wires of the two groups
Lboard  paddle 0 {l_board}
.include benches/package.inc
Kground Lgnd3 Lgnd_out1 {k_ground}

* 50 ohm ports returned to the board ground
V1 rfin  0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 81 2.40e9 2.48e9
write sp_band.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
sp dec 100 0.1e9 40e9
write sp_wide.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
