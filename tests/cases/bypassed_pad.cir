series 50 ohm bypassed by 1 pF and shunt 50 ohm
V1 in  0   dc 0 ac 1 portnum 1 z0 50
V2 out 0   dc 0 ac 1 portnum 2 z0 50
R1 in  out 50
C1 in  out 1p
R2 out 0   50
.control
sp dec 10 1e8 1e10
write sp_wide.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
sp lin 17 2.40e9 2.48e9
write sp_band.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
