* leaves of the two-leaf core
.subckt stage in out vcc vss
XQ1 out in e vss npn13G2 Nx=4
XR1 e vss vss rsil w=2u
+ l=3.5u m=1 b=0
XR2 vcc out vss rppd w=2u l=1.8u m=1 b=0
.ends
.subckt load a b vss
XC1 a b cap_cmim w=30u l=30u m=1
.ends
