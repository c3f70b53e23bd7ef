v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -270 1020 -270 {}
T {enclamp.sch  enable input series resistor and diode clamps} -300 -260 0 0 0.5 0.5 {}
L 4 -300 -220 1020 -220 {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -280 -130 0 0 {name=p2 lab=en_int}
C {devices/iopin.sym} -280 -100 0 0 {name=p3 lab=vcc}
C {devices/iopin.sym} -280 -70 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -280 -40 0 0 {name=p5 lab=vss_out}
C {sg13g2_pr/rsil.sym} 0 -100 0 0 {name=R1
w=1u
l=28u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 0 -130 0 -150 {lab=en}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=en}
N 0 -70 0 -50 {lab=en_int}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l2 sig_type=std_logic lab=en_int}
T {200 ohm series rsil limits the clamp
current} -40 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 340 -100 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
N 360 -130 360 -150 {lab=vcc}
C {devices/lab_pin.sym} 360 -150 0 1 {name=l3 sig_type=std_logic lab=vcc}
N 320 -100 300 -100 {lab=en_int}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l4 sig_type=std_logic lab=en_int}
N 360 -70 360 -50 {lab=en_int}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l5 sig_type=std_logic lab=en_int}
N 360 -100 400 -100 {lab=vss_out}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l6 sig_type=std_logic lab=vss_out}
T {CB diode EN to VCC} 300 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 680 -100 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
N 700 -130 700 -150 {lab=en_int}
C {devices/lab_pin.sym} 700 -150 0 1 {name=l7 sig_type=std_logic lab=en_int}
N 660 -100 640 -100 {lab=vss}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
N 700 -70 700 -50 {lab=vss}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l9 sig_type=std_logic lab=vss}
N 700 -100 740 -100 {lab=vss_out}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l10 sig_type=std_logic lab=vss_out}
T {CB diode GND to EN} 640 -30 0 0 0.25 0.25 {}
