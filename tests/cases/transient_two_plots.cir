rc transient and operating point
Vvcc vcc   0 dc 1.2
R1   vcc   rfout 100
R2   rfout 0 100
C1   rfout 0 1p
.control
tran 10p 2n
write tran.raw time v(rfout) i(vvcc)
op
set appendwrite
write tran.raw v(rfout) i(vvcc)
.endc
.end
