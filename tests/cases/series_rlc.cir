series 50 ohm, L and C between the ports, resonant at 10^9.85 Hz
* f0 = 7.0795 GHz is a point of the 40-a-decade sweep, so the peak is sampled
V1 in  0   dc 0 ac 1 portnum 1 z0 50
V2 out 0   dc 0 ac 1 portnum 2 z0 50
R1 in  a   50
L1 a   b   5.054058485739955e-10
C1 b   out 1p
.control
sp dec 40 1e8 1e10
write sp_wide.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
sp lin 17 2.40e9 2.48e9
write sp_band.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
