matched 10 dB pi attenuator
* port source and two sweeps written as the S-parameter bench does
V1 in  0   dc 0 ac 1 portnum 1 z0 50
V2 out 0   dc 0 ac 1 portnum 2 z0 50
R1 in  0   96.248
R2 in  out 71.151
R3 out 0   96.248
.control
sp dec 10 1e8 1e10
write sp_wide.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
sp lin 17 2.40e9 2.48e9
set filetype=ascii
write sp_band.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
