v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -270 1360 -270 {}
T {driver.sch  common-emitter driver with base shunt} -300 -260 0 0 0.5 0.5 {}
L 4 -300 -220 1360 -220 {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -280 -130 0 0 {name=p2 lab=int}
C {devices/iopin.sym} -280 -100 0 0 {name=p3 lab=vb}
C {devices/iopin.sym} -280 -70 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} -280 -40 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} -280 -10 0 0 {name=p6 lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=8}
N 20 -130 20 -150 {lab=int}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=int}
N -20 -100 -40 -100 {lab=in}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l2 sig_type=std_logic lab=in}
N 20 -70 20 -50 {lab=e}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=e}
N 20 -100 60 -100 {lab=vss_out}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l4 sig_type=std_logic lab=vss_out}
T {driver, Nx=8: 0.6 mA per emitter at 5
mA, and Nx >= 4 holds the positive zap
through B-E} -40 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 340 -100 0 0 {name=R1
w=20u
l=0.8u
model=rppd
body=vss_out
spiceprefix=X
b=0
m=1}
N 340 -130 340 -150 {lab=e}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l5 sig_type=std_logic lab=e}
N 340 -70 340 -50 {lab=e2}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l6 sig_type=std_logic lab=e2}
T {14 ohm RF degeneration sets the gain;
rppd like the load, so the gain holds
over temperature and resistor corners} 300 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 680 -100 0 0 {name=R2
w=10u
l=10.05u
model=rppd
body=vss_out
spiceprefix=X
b=0
m=1}
N 680 -130 680 -150 {lab=vcc}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l7 sig_type=std_logic lab=vcc}
N 680 -70 680 -50 {lab=int}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l8 sig_type=std_logic lab=int}
T {250 ohm load keeps DC Vce within 0.6
to 1.55 V over corners} 640 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1020 -100 0 0 {name=R3
w=10u
l=0.5u
model=rppd
body=vss_out
spiceprefix=X
b=0
m=1}
N 1020 -130 1020 -150 {lab=in}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l9 sig_type=std_logic lab=in}
N 1020 -70 1020 -50 {lab=vb}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l10 sig_type=std_logic lab=vb}
T {base shunt of ~20 ohm sets the input
near 20 ohm} 980 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1
model=cap_cmim
w=64u
l=64u
m=1
spiceprefix=X}
N 0 190 0 170 {lab=vss}
C {devices/lab_pin.sym} 0 170 0 0 {name=l11 sig_type=std_logic lab=vss}
N 0 250 0 270 {lab=vb}
C {devices/lab_pin.sym} 0 270 0 0 {name=l12 sig_type=std_logic lab=vb}
T {12.3 pF shunt (C1, C2), four times Cin,
is the HBM charge sink and the bias
feed's RF ground; two parts because
cap_cmim stops at 75 um} -40 290 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 340 220 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10}
N 360 190 360 170 {lab=in}
C {devices/lab_pin.sym} 360 170 0 1 {name=l13 sig_type=std_logic lab=in}
N 320 220 300 220 {lab=vss}
C {devices/lab_pin.sym} 300 220 0 0 {name=l14 sig_type=std_logic lab=vss}
N 360 250 360 270 {lab=vss}
C {devices/lab_pin.sym} 360 270 0 1 {name=l15 sig_type=std_logic lab=vss}
N 360 220 400 220 {lab=vss_out}
C {devices/lab_pin.sym} 400 220 0 1 {name=l16 sig_type=std_logic lab=vss_out}
T {CB diode from vss to the base takes
what remains of a negative zap} 300 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 140 220 0 0 {name=C2
model=cap_cmim
w=64u
l=64u
m=1
spiceprefix=X}
N 140 190 140 170 {lab=vss}
C {devices/lab_pin.sym} 140 170 0 0 {name=l31 sig_type=std_logic lab=vss}
N 140 250 140 270 {lab=vb}
C {devices/lab_pin.sym} 140 270 0 0 {name=l32 sig_type=std_logic lab=vb}
C {sg13g2_pr/rsil.sym} 680 220 0 0 {name=R4
w=10u
l=18.7u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 680 190 680 170 {lab=e2}
C {devices/lab_pin.sym} 680 170 0 0 {name=l33 sig_type=std_logic lab=e2}
N 680 250 680 270 {lab=vss}
C {devices/lab_pin.sym} 680 270 0 0 {name=l34 sig_type=std_logic lab=vss}
T {14 ohm rsil completes the 28 ohm DC
emitter resistor, so Ic still tracks the
reference's rsil and keeps the DC Vce
at slow_hot} 640 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1020 220 0 0 {name=C3
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 1020 190 1020 170 {lab=vss}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l35 sig_type=std_logic lab=vss}
N 1020 250 1020 270 {lab=e2}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l36 sig_type=std_logic lab=e2}
T {8.4 pF bypasses R4 in band and less
so at 1.2 GHz, which trims the gain
below the band} 980 290 0 0 0.25 0.25 {}
T {C1 to C3 have vss on the top plate: the signal plate faces the substrate, which is vss_out,
and keeps vss metal off it} -40 380 0 0 0.3 0.3 {layer=8}
