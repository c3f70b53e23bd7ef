v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -270 680 -270 {}
T {tank.sch  input match, shunt coil and series MIM capacitor} -300 -260 0 0 0.5 0.5 {}
L 4 -300 -220 680 -220 {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} -280 -130 0 0 {name=p2 lab=in}
C {devices/iopin.sym} -280 -100 0 0 {name=p3 lab=vss}
T {wire load at the core input} -40 130 0 0 0.3 0.3 {layer=8}
C {coil.sym} 0 -100 0 0 {name=L1
l=2.6n}
N 0 -130 0 -150 {lab=rfin}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=rfin}
N 0 -70 0 -50 {lab=vss}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l2 sig_type=std_logic lab=vss}
T {shunt coil carries the HBM discharge
to vss, with Cin matches ~20 ohm to 50
ohm} -40 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 340 -100 0 0 {name=C1
model=cap_cmim
w=46u
l=46u
m=1
spiceprefix=X}
N 340 -130 340 -150 {lab=rfin}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l3 sig_type=std_logic lab=rfin}
N 340 -70 340 -50 {lab=in}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l4 sig_type=std_logic lab=in}
T {series Cin 3.2 pF, with the coil centres
the match at 2.45 GHz} 300 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 220 0 0 {name=CP1
model=cparasitic
C=10f
spiceprefix=X}
N 0 190 0 170 {lab=in}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=in}
N 0 250 0 270 {lab=vss}
C {devices/lab_pin.sym} 0 270 0 0 {name=l6 sig_type=std_logic lab=vss}
