v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -270 2100 -270 {}
T {supply.sch  damped decoupling and filtered feed on VCC} -300 -260 0 0 0.5 0.5 {}
L 4 -300 -220 2100 -220 {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -280 -130 0 0 {name=p2 lab=vccf}
C {devices/iopin.sym} -280 -100 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -280 -70 0 0 {name=p4 lab=vss_out}
C {sg13g2_pr/rsil.sym} 0 -100 0 0 {name=R1
w=20u
l=3.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 0 -130 0 -150 {lab=vcc}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=vcc}
N 0 -70 0 -50 {lab=dec}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l2 sig_type=std_logic lab=dec}
T {1.7 ohm damps the 1 nH
bond wire against 100 pF} -40 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 340 -100 0 0 {name=C1
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 340 -130 340 -150 {lab=dec}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l3 sig_type=std_logic lab=dec}
N 340 -70 340 -50 {lab=vss_out}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l4 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 680 -100 0 0 {name=C2
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 680 -130 680 -150 {lab=dec}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l5 sig_type=std_logic lab=dec}
N 680 -70 680 -50 {lab=vss_out}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l6 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 1020 -100 0 0 {name=C3
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 1020 -130 1020 -150 {lab=dec}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l7 sig_type=std_logic lab=dec}
N 1020 -70 1020 -50 {lab=vss_out}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l8 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 1360 -100 0 0 {name=C4
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 1360 -130 1360 -150 {lab=dec}
C {devices/lab_pin.sym} 1360 -150 0 0 {name=l9 sig_type=std_logic lab=dec}
N 1360 -70 1360 -50 {lab=vss_out}
C {devices/lab_pin.sym} 1360 -50 0 0 {name=l10 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 1700 -100 0 0 {name=C5
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 1700 -130 1700 -150 {lab=dec}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l11 sig_type=std_logic lab=dec}
N 1700 -70 1700 -50 {lab=vss_out}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l12 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 2040 -100 0 0 {name=C6
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 2040 -130 2040 -150 {lab=dec}
C {devices/lab_pin.sym} 2040 -150 0 0 {name=l13 sig_type=std_logic lab=dec}
N 2040 -70 2040 -50 {lab=vss_out}
C {devices/lab_pin.sym} 2040 -50 0 0 {name=l14 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 340 100 0 0 {name=C7
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 340 70 340 50 {lab=dec}
C {devices/lab_pin.sym} 340 50 0 0 {name=l15 sig_type=std_logic lab=dec}
N 340 130 340 150 {lab=vss_out}
C {devices/lab_pin.sym} 340 150 0 0 {name=l16 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 680 100 0 0 {name=C8
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 680 70 680 50 {lab=dec}
C {devices/lab_pin.sym} 680 50 0 0 {name=l17 sig_type=std_logic lab=dec}
N 680 130 680 150 {lab=vss_out}
C {devices/lab_pin.sym} 680 150 0 0 {name=l18 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 1020 100 0 0 {name=C9
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 1020 70 1020 50 {lab=dec}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l19 sig_type=std_logic lab=dec}
N 1020 130 1020 150 {lab=vss_out}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l20 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 1360 100 0 0 {name=C10
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 1360 70 1360 50 {lab=dec}
C {devices/lab_pin.sym} 1360 50 0 0 {name=l21 sig_type=std_logic lab=dec}
N 1360 130 1360 150 {lab=vss_out}
C {devices/lab_pin.sym} 1360 150 0 0 {name=l22 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 1700 100 0 0 {name=C11
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 1700 70 1700 50 {lab=dec}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l23 sig_type=std_logic lab=dec}
N 1700 130 1700 150 {lab=vss_out}
C {devices/lab_pin.sym} 1700 150 0 0 {name=l24 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 2040 100 0 0 {name=C12
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 2040 70 2040 50 {lab=dec}
C {devices/lab_pin.sym} 2040 50 0 0 {name=l25 sig_type=std_logic lab=dec}
N 2040 130 2040 150 {lab=vss_out}
C {devices/lab_pin.sym} 2040 150 0 0 {name=l26 sig_type=std_logic lab=vss_out}
T {decoupling, twelve 8.4 pF cap_cmim, returned to vss_out so that the
choke's current never crosses the ground wires} 300 170 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/rsil.sym} 0 400 0 0 {name=R2
w=14u
l=15.45u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 0 370 0 350 {lab=vcc}
C {devices/lab_pin.sym} 0 350 0 0 {name=l27 sig_type=std_logic lab=vcc}
N 0 430 0 450 {lab=vccf}
C {devices/lab_pin.sym} 0 450 0 0 {name=l28 sig_type=std_logic lab=vccf}
T {8.4 ohm feed to the driver and bias,
59 mV at 7 mA, isolates them from
the choke's return current} -40 470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 340 400 0 0 {name=C13
model=cap_cmim
w=64u
l=64u
m=1
spiceprefix=X}
N 340 370 340 350 {lab=vccf}
C {devices/lab_pin.sym} 340 350 0 0 {name=l29 sig_type=std_logic lab=vccf}
N 340 430 340 450 {lab=vss_out}
C {devices/lab_pin.sym} 340 450 0 0 {name=l30 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 680 400 0 0 {name=C14
model=cap_cmim
w=64u
l=64u
m=1
spiceprefix=X}
N 680 370 680 350 {lab=vccf}
C {devices/lab_pin.sym} 680 350 0 0 {name=l31 sig_type=std_logic lab=vccf}
N 680 430 680 450 {lab=vss_out}
C {devices/lab_pin.sym} 680 450 0 0 {name=l32 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 1020 400 0 0 {name=C15
model=cap_cmim
w=64u
l=64u
m=1
spiceprefix=X}
N 1020 370 1020 350 {lab=vccf}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l33 sig_type=std_logic lab=vccf}
N 1020 430 1020 450 {lab=vss_out}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l34 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 1360 400 0 0 {name=C16
model=cap_cmim
w=64u
l=64u
m=1
spiceprefix=X}
N 1360 370 1360 350 {lab=vccf}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l35 sig_type=std_logic lab=vccf}
N 1360 430 1360 450 {lab=vss_out}
C {devices/lab_pin.sym} 1360 450 0 0 {name=l36 sig_type=std_logic lab=vss_out}
T {filter, four 6.1 pF cap_cmim, 24.6 pF, returned to vss_out so that
the driver's output is referred to the output stage's own emitter return} 300 470 0 0 0.3 0.3 {layer=8}
