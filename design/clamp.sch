v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -270 2100 -270 {}
T {clamp.sch  RC-triggered supply clamp from VCC to GND_OUT} -300 -260 0 0 0.5 0.5 {}
L 4 -300 -220 2100 -220 {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -280 -130 0 0 {name=p2 lab=vss_out}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5u
l=56.4u
model=rppd
body=vss_out
spiceprefix=X
b=5
m=1}
N 0 -30 0 -50 {lab=vcc}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=vcc}
N 0 30 0 50 {lab=rc}
C {devices/lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=rc}
T {timer, 174 kohm with C1 sets tau near
1.5 us: the clamp holds through the HBM
decay of 150 ns, and a 20 us ramp leaves
rc only 0.2 V below VCC} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 340 0 0 0 {name=C1
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 340 -30 340 -50 {lab=rc}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l3 sig_type=std_logic lab=rc}
N 340 30 340 50 {lab=vss_out}
C {devices/lab_pin.sym} 340 50 0 0 {name=l4 sig_type=std_logic lab=vss_out}
T {8.4 pF, the largest single
MIM (75 x 75 um), keeps
the resistor short} 300 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=M2
l=0.4u
w=76u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 700 -30 700 -50 {lab=vcc}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l5 sig_type=std_logic lab=vcc}
N 660 0 640 0 {lab=rc}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=rc}
N 700 30 700 50 {lab=gate}
C {devices/lab_pin.sym} 700 50 0 1 {name=l7 sig_type=std_logic lab=gate}
N 700 0 740 0 {lab=vcc}
C {devices/lab_pin.sym} 740 0 0 1 {name=l8 sig_type=std_logic lab=vcc}
T {pull-up, two 38 um fingers: charges
M1's gate within 1 ns of the zap's
edge, so VCC's first peak stays
below the clamped level} 640 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=M3
l=0.45u
w=38u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1040 -30 1040 -50 {lab=gate}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l9 sig_type=std_logic lab=gate}
N 1000 0 980 0 {lab=rc}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=rc}
N 1040 30 1040 50 {lab=vss_out}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l11 sig_type=std_logic lab=vss_out}
N 1040 0 1080 0 {lab=vss_out}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l12 sig_type=std_logic lab=vss_out}
T {pull-down, one 38 um finger:
holds M1 off once rc follows
VCC, so a 20 us ramp draws nA} 980 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=M1
l=0.45u
w=1600u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1380 -30 1380 -50 {lab=vcc}
C {devices/lab_pin.sym} 1380 -50 0 1 {name=l13 sig_type=std_logic lab=vcc}
N 1340 0 1320 0 {lab=gate}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l14 sig_type=std_logic lab=gate}
N 1380 30 1380 50 {lab=vss_out}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l15 sig_type=std_logic lab=vss_out}
N 1380 0 1420 0 {lab=vss_out}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 sig_type=std_logic lab=vss_out}
T {clamp, 3.0 V at 0.67 A at 105 C with the gate
at VCC. Eight fingers of 200 um, because each
finger is one extracted device in every
transient testbench; the tie along the side
keeps every finger within LU.b's 20 um} 1320 70 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10}
N 20 370 20 350 {lab=vcc}
C {devices/lab_pin.sym} 20 350 0 1 {name=l17 sig_type=std_logic lab=vcc}
N -20 400 -40 400 {lab=vss_out}
C {devices/lab_pin.sym} -40 400 0 0 {name=l18 sig_type=std_logic lab=vss_out}
N 20 430 20 450 {lab=vss_out}
C {devices/lab_pin.sym} 20 450 0 1 {name=l19 sig_type=std_logic lab=vss_out}
N 20 400 60 400 {lab=vss_out}
C {devices/lab_pin.sym} 60 400 0 1 {name=l20 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 340 400 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10}
N 360 370 360 350 {lab=vcc}
C {devices/lab_pin.sym} 360 350 0 1 {name=l21 sig_type=std_logic lab=vcc}
N 320 400 300 400 {lab=vss_out}
C {devices/lab_pin.sym} 300 400 0 0 {name=l22 sig_type=std_logic lab=vss_out}
N 360 430 360 450 {lab=vss_out}
C {devices/lab_pin.sym} 360 450 0 1 {name=l23 sig_type=std_logic lab=vss_out}
N 360 400 400 400 {lab=vss_out}
C {devices/lab_pin.sym} 400 400 0 1 {name=l24 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 680 400 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=10}
N 700 370 700 350 {lab=vcc}
C {devices/lab_pin.sym} 700 350 0 1 {name=l25 sig_type=std_logic lab=vcc}
N 660 400 640 400 {lab=vss_out}
C {devices/lab_pin.sym} 640 400 0 0 {name=l26 sig_type=std_logic lab=vss_out}
N 700 430 700 450 {lab=vss_out}
C {devices/lab_pin.sym} 700 450 0 1 {name=l27 sig_type=std_logic lab=vss_out}
N 700 400 740 400 {lab=vss_out}
C {devices/lab_pin.sym} 740 400 0 1 {name=l28 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 1020 400 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=10}
N 1040 370 1040 350 {lab=vcc}
C {devices/lab_pin.sym} 1040 350 0 1 {name=l29 sig_type=std_logic lab=vcc}
N 1000 400 980 400 {lab=vss_out}
C {devices/lab_pin.sym} 980 400 0 0 {name=l30 sig_type=std_logic lab=vss_out}
N 1040 430 1040 450 {lab=vss_out}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l31 sig_type=std_logic lab=vss_out}
N 1040 400 1080 400 {lab=vss_out}
C {devices/lab_pin.sym} 1080 400 0 1 {name=l32 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 1360 400 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=10}
N 1380 370 1380 350 {lab=vcc}
C {devices/lab_pin.sym} 1380 350 0 1 {name=l33 sig_type=std_logic lab=vcc}
N 1340 400 1320 400 {lab=vss_out}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l34 sig_type=std_logic lab=vss_out}
N 1380 430 1380 450 {lab=vss_out}
C {devices/lab_pin.sym} 1380 450 0 1 {name=l35 sig_type=std_logic lab=vss_out}
N 1380 400 1420 400 {lab=vss_out}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l36 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 1700 400 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=10}
N 1720 370 1720 350 {lab=vcc}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l37 sig_type=std_logic lab=vcc}
N 1680 400 1660 400 {lab=vss_out}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l38 sig_type=std_logic lab=vss_out}
N 1720 430 1720 450 {lab=vss_out}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l39 sig_type=std_logic lab=vss_out}
N 1720 400 1760 400 {lab=vss_out}
C {devices/lab_pin.sym} 1760 400 0 1 {name=l40 sig_type=std_logic lab=vss_out}
T {CB diodes from GND_OUT to VCC for a negative zap, six Nx = 10 beside M1's drain junction: VCC stays above -1.5 V at -1 kV} -40 470 0 0 0.25 0.25 {}
T {every junction and bulk on vss_out (pMOS bulk on vcc), nothing on vss: the clamp loads only its own ground} -300 560 0 0 0.3 0.3 {layer=8}
