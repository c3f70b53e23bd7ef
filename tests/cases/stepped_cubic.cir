stepped-power cubic amplifier
* v(pav) steps from -30 to +6 dBm every 24 cycles of 2.45 GHz
Vpav   pav   0 pwl(
+ 0 -30
+ 9.795918e-09 -30 9.796918e-09 -29
+ 1.959184e-08 -29 1.959284e-08 -28
+ 2.938776e-08 -28 2.938876e-08 -27
+ 3.918367e-08 -27 3.918467e-08 -26
+ 4.897959e-08 -26 4.898059e-08 -25
+ 5.877551e-08 -25 5.877651e-08 -24
+ 6.857143e-08 -24 6.857243e-08 -23
+ 7.836735e-08 -23 7.836835e-08 -22
+ 8.816327e-08 -22 8.816427e-08 -21
+ 9.795918e-08 -21 9.796018e-08 -20
+ 1.077551e-07 -20 1.077561e-07 -19
+ 1.175510e-07 -19 1.175520e-07 -18
+ 1.273469e-07 -18 1.273479e-07 -17
+ 1.371429e-07 -17 1.371439e-07 -16
+ 1.469388e-07 -16 1.469398e-07 -15
+ 1.567347e-07 -15 1.567357e-07 -14
+ 1.665306e-07 -14 1.665316e-07 -13
+ 1.763265e-07 -13 1.763275e-07 -12
+ 1.861224e-07 -12 1.861234e-07 -11
+ 1.959184e-07 -11 1.959194e-07 -10
+ 2.057143e-07 -10 2.057153e-07 -9
+ 2.155102e-07 -9 2.155112e-07 -8
+ 2.253061e-07 -8 2.253071e-07 -7
+ 2.351020e-07 -7 2.351030e-07 -6
+ 2.448980e-07 -6 2.448990e-07 -5
+ 2.546939e-07 -5 2.546949e-07 -4
+ 2.644898e-07 -4 2.644908e-07 -3
+ 2.742857e-07 -3 2.742867e-07 -2
+ 2.840816e-07 -2 2.840826e-07 -1
+ 2.938776e-07 -1 2.938786e-07 0
+ 3.036735e-07 0 3.036745e-07 1
+ 3.134694e-07 1 3.134704e-07 2
+ 3.232653e-07 2 3.232663e-07 3
+ 3.330612e-07 3 3.330622e-07 4
+ 3.428571e-07 4 3.428581e-07 5
+ 3.526531e-07 5 3.526541e-07 6
+ )
Bsrc   src   0 V = 2*sqrt(0.1*pwr(10, v(pav)/10))*sin(2*3.141592653589793*2.45e9*time)
Rs     src   in    50
Vsense in    rfin  0
Rin    rfin  0     50
Bout   rfout 0 V = 4*v(rfin) - 12.41*v(rfin)*v(rfin)*v(rfin)
Rl     rfout 0     50
Vvcc   vcc   0     1.5
Rcc    vcc   0     75
Viref  iref  0     0.9
Rref   iref  0     1800
.control
tran 6.8027e-12 3.624490e-07 0 6.8027e-12
write pcomp.raw time v(pav) v(rfout) v(rfin) i(vsense) i(vvcc) v(vcc) v(iref) i(viref)
.endc
.end
