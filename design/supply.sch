v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -270 2100 -270 {}
T {supply.sch  filtered feed of the driver and bias} -300 -260 0 0 0.5 0.5 {}
L 4 -300 -220 2100 -220 {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -280 -130 0 0 {name=p2 lab=vccf}
C {devices/iopin.sym} -280 -100 0 0 {name=p3 lab=vss_out}
T {no decoupling array on VCC: the output stage's feedback damps the
VCC bond wire} 0 -100 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/rsil.sym} 0 400 0 0 {name=R2
w=14u
l=15.45u
model=rsil
body=vss_out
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
