v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -270 1360 -270 {}
T {output.sch  four-cell cascode output stage with DC block} -300 -260 0 0 0.5 0.5 {}
L 4 -300 -220 1360 -220 {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=int}
C {devices/iopin.sym} -280 -130 0 0 {name=p2 lab=coll}
C {devices/iopin.sym} -280 -100 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -280 -70 0 0 {name=p4 lab=vb}
C {devices/iopin.sym} -280 -40 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} -280 -10 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -280 20 0 0 {name=p7 lab=gnd}
T {four cascode cells, separate instances so that each has its own mismatch draw
top devices, base held at RF ground by vcas so that Vcb, not Vce, binds} -40 110 0 0 0.3 0.3 {layer=8}
T {bottom Nx=10: 0.78 mA per emitter at 31 mA in all; 14.5 ohm rsil ballast drops 0.1 V} -40 330 0 0 0.3 0.3 {layer=8}
T {wire loads} -40 810 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 0 -130 0 -150 {lab=int}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=int}
N 0 -70 0 -50 {lab=vb}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l2 sig_type=std_logic lab=vb}
T {interstage coupling, 1.35 pF} -40 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 420 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10}
N 20 390 20 370 {lab=m1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=m1}
N -20 420 -40 420 {lab=vb}
C {devices/lab_pin.sym} -40 420 0 0 {name=l26 sig_type=std_logic lab=vb}
N 20 450 20 470 {lab=e1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=e1}
N 20 420 60 420 {lab=gnd}
C {devices/lab_pin.sym} 60 420 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 340 420 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10}
N 360 390 360 370 {lab=m2}
C {devices/lab_pin.sym} 360 370 0 1 {name=l29 sig_type=std_logic lab=m2}
N 320 420 300 420 {lab=vb}
C {devices/lab_pin.sym} 300 420 0 0 {name=l30 sig_type=std_logic lab=vb}
N 360 450 360 470 {lab=e2}
C {devices/lab_pin.sym} 360 470 0 1 {name=l31 sig_type=std_logic lab=e2}
N 360 420 400 420 {lab=gnd}
C {devices/lab_pin.sym} 400 420 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 680 420 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=10}
N 700 390 700 370 {lab=m3}
C {devices/lab_pin.sym} 700 370 0 1 {name=l33 sig_type=std_logic lab=m3}
N 660 420 640 420 {lab=vb}
C {devices/lab_pin.sym} 640 420 0 0 {name=l34 sig_type=std_logic lab=vb}
N 700 450 700 470 {lab=e3}
C {devices/lab_pin.sym} 700 470 0 1 {name=l35 sig_type=std_logic lab=e3}
N 700 420 740 420 {lab=gnd}
C {devices/lab_pin.sym} 740 420 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1020 420 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=10}
N 1040 390 1040 370 {lab=m4}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l37 sig_type=std_logic lab=m4}
N 1000 420 980 420 {lab=vb}
C {devices/lab_pin.sym} 980 420 0 0 {name=l38 sig_type=std_logic lab=vb}
N 1040 450 1040 470 {lab=e4}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l39 sig_type=std_logic lab=e4}
N 1040 420 1080 420 {lab=gnd}
C {devices/lab_pin.sym} 1080 420 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 0 580 0 0 {name=R1
w=2u
l=3.5u
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 0 550 0 530 {lab=e1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l41 sig_type=std_logic lab=e1}
N 0 610 0 630 {lab=gnd}
C {devices/lab_pin.sym} 0 630 0 0 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 340 580 0 0 {name=R2
w=2u
l=3.5u
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 340 550 340 530 {lab=e2}
C {devices/lab_pin.sym} 340 530 0 0 {name=l43 sig_type=std_logic lab=e2}
N 340 610 340 630 {lab=gnd}
C {devices/lab_pin.sym} 340 630 0 0 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 680 580 0 0 {name=R3
w=2u
l=3.5u
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 680 550 680 530 {lab=e3}
C {devices/lab_pin.sym} 680 530 0 0 {name=l45 sig_type=std_logic lab=e3}
N 680 610 680 630 {lab=gnd}
C {devices/lab_pin.sym} 680 630 0 0 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1020 580 0 0 {name=R4
w=2u
l=3.5u
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 1020 550 1020 530 {lab=e4}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l47 sig_type=std_logic lab=e4}
N 1020 610 1020 630 {lab=gnd}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=10}
N 20 190 20 170 {lab=coll}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=coll}
N -20 220 -40 220 {lab=vcas}
C {devices/lab_pin.sym} -40 220 0 0 {name=l10 sig_type=std_logic lab=vcas}
N 20 250 20 270 {lab=m1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=m1}
N 20 220 60 220 {lab=gnd}
C {devices/lab_pin.sym} 60 220 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 340 220 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=10}
N 360 190 360 170 {lab=coll}
C {devices/lab_pin.sym} 360 170 0 1 {name=l13 sig_type=std_logic lab=coll}
N 320 220 300 220 {lab=vcas}
C {devices/lab_pin.sym} 300 220 0 0 {name=l14 sig_type=std_logic lab=vcas}
N 360 250 360 270 {lab=m2}
C {devices/lab_pin.sym} 360 270 0 1 {name=l15 sig_type=std_logic lab=m2}
N 360 220 400 220 {lab=gnd}
C {devices/lab_pin.sym} 400 220 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 680 220 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=10}
N 700 190 700 170 {lab=coll}
C {devices/lab_pin.sym} 700 170 0 1 {name=l17 sig_type=std_logic lab=coll}
N 660 220 640 220 {lab=vcas}
C {devices/lab_pin.sym} 640 220 0 0 {name=l18 sig_type=std_logic lab=vcas}
N 700 250 700 270 {lab=m3}
C {devices/lab_pin.sym} 700 270 0 1 {name=l19 sig_type=std_logic lab=m3}
N 700 220 740 220 {lab=gnd}
C {devices/lab_pin.sym} 740 220 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1020 220 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=10}
N 1040 190 1040 170 {lab=coll}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l21 sig_type=std_logic lab=coll}
N 1000 220 980 220 {lab=vcas}
C {devices/lab_pin.sym} 980 220 0 0 {name=l22 sig_type=std_logic lab=vcas}
N 1040 250 1040 270 {lab=m4}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l23 sig_type=std_logic lab=m4}
N 1040 220 1080 220 {lab=gnd}
C {devices/lab_pin.sym} 1080 220 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 340 -100 0 0 {name=C2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
N 340 -130 340 -150 {lab=vcas}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l3 sig_type=std_logic lab=vcas}
N 340 -70 340 -50 {lab=gnd}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {vcas bypass, 5.4 pF} 300 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 680 -100 0 0 {name=C3
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
N 680 -130 680 -150 {lab=coll}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l5 sig_type=std_logic lab=coll}
N 680 -70 680 -50 {lab=vcc}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l6 sig_type=std_logic lab=vcc}
T {tunes the choke with the collector
capacitance} 640 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1020 -100 0 0 {name=C4
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 1020 -130 1020 -150 {lab=coll}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l7 sig_type=std_logic lab=coll}
N 1020 -70 1020 -50 {lab=out}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l8 sig_type=std_logic lab=out}
T {DC block, 8.4 pF} 980 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CP1
model=cparasitic
C=20f
spiceprefix=X}
N 0 870 0 850 {lab=vb}
C {devices/lab_pin.sym} 0 850 0 0 {name=l49 sig_type=std_logic lab=vb}
N 0 930 0 950 {lab=gnd}
C {devices/lab_pin.sym} 0 950 0 0 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 340 900 0 0 {name=CP2
model=cparasitic
C=30f
spiceprefix=X}
N 340 870 340 850 {lab=coll}
C {devices/lab_pin.sym} 340 850 0 0 {name=l51 sig_type=std_logic lab=coll}
N 340 930 340 950 {lab=gnd}
C {devices/lab_pin.sym} 340 950 0 0 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 680 900 0 0 {name=CP3
model=cparasitic
C=10f
spiceprefix=X}
N 680 870 680 850 {lab=vcas}
C {devices/lab_pin.sym} 680 850 0 0 {name=l53 sig_type=std_logic lab=vcas}
N 680 930 680 950 {lab=gnd}
C {devices/lab_pin.sym} 680 950 0 0 {name=l54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1020 900 0 0 {name=CP4
model=cparasitic
C=20f
spiceprefix=X}
N 1020 870 1020 850 {lab=out}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l55 sig_type=std_logic lab=out}
N 1020 930 1020 950 {lab=gnd}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l56 sig_type=std_logic lab=gnd}
