v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -270 680 -270 {}
T {coil.sch  ideal coil with series loss for a Q of 10} -300 -260 0 0 0.5 0.5 {}
L 4 -300 -220 680 -220 {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -280 -130 0 0 {name=p2 lab=n}
C {devices/ind.sym} 0 -100 0 0 {name=L1
value="\{l\}"
m=1}
N 0 -130 0 -150 {lab=p}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=p}
N 0 -70 0 -50 {lab=m}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l2 sig_type=std_logic lab=m}
T {ideal inductance; the kit has no
inductor model} -40 -30 0 0 0.25 0.25 {}
C {devices/res.sym} 0 120 0 0 {name=R1
value="\{2*3.14159265*2.45e9*l/10\}"
m=1}
N 0 90 0 70 {lab=m}
C {devices/lab_pin.sym} 0 70 0 0 {name=l3 sig_type=std_logic lab=m}
N 0 150 0 170 {lab=n}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 sig_type=std_logic lab=n}
T {series loss for Q = 10 at 2.45 GHz} -40 190 0 0 0.25 0.25 {}
