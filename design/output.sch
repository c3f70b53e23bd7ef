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
C {devices/iopin.sym} -280 20 0 0 {name=p7 lab=vss}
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
C {sg13g2_pr/cap_cmim.sym} 340 -100 0 0 {name=C2
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
N 340 -130 340 -150 {lab=vcas}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l3 sig_type=std_logic lab=vcas}
N 340 -70 340 -50 {lab=vss}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l4 sig_type=std_logic lab=vss}
T {vcas line bypass, 3 pF, keeps the avalanche
ripple of the four bases off the bias} 300 -30 0 0 0.25 0.25 {}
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
T {four cascode cells, separate instances so that each has its own mismatch draw
top devices, base held at RF ground by their own bypass so that Vcb, not Vce, binds} -40 90 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=10}
N 20 190 20 170 {lab=coll}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=coll}
N -20 220 -40 220 {lab=bt1}
C {devices/lab_pin.sym} -40 220 0 0 {name=l10 sig_type=std_logic lab=bt1}
N 20 250 20 270 {lab=m1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=m1}
N 20 220 60 220 {lab=vss}
C {devices/lab_pin.sym} 60 220 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 420 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10}
N 20 390 20 370 {lab=m1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l13 sig_type=std_logic lab=m1}
N -20 420 -40 420 {lab=vb}
C {devices/lab_pin.sym} -40 420 0 0 {name=l14 sig_type=std_logic lab=vb}
N 20 450 20 470 {lab=e1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l15 sig_type=std_logic lab=e1}
N 20 420 60 420 {lab=vss}
C {devices/lab_pin.sym} 60 420 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 580 0 0 {name=R1
w=2u
l=3.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 0 550 0 530 {lab=e1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l17 sig_type=std_logic lab=e1}
N 0 610 0 630 {lab=vss}
C {devices/lab_pin.sym} 0 630 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 760 0 0 {name=R5
w=2u
l=3.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 0 730 0 710 {lab=vcas}
C {devices/lab_pin.sym} 0 710 0 0 {name=l19 sig_type=std_logic lab=vcas}
N 0 790 0 810 {lab=bt1}
C {devices/lab_pin.sym} 0 810 0 0 {name=l20 sig_type=std_logic lab=bt1}
C {sg13g2_pr/cap_cmim.sym} 140 760 0 0 {name=C5
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
N 140 730 140 710 {lab=bt1}
C {devices/lab_pin.sym} 140 710 0 0 {name=l21 sig_type=std_logic lab=bt1}
N 140 790 140 810 {lab=vss}
C {devices/lab_pin.sym} 140 810 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 960 0 0 {name=R9
w=1u
l=10u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 0 930 0 910 {lab=coll}
C {devices/lab_pin.sym} 0 910 0 0 {name=l23 sig_type=std_logic lab=coll}
N 0 990 0 1010 {lab=sn1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l24 sig_type=std_logic lab=sn1}
C {sg13g2_pr/cap_cmim.sym} 140 960 0 0 {name=C9
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
N 140 930 140 910 {lab=sn1}
C {devices/lab_pin.sym} 140 910 0 0 {name=l25 sig_type=std_logic lab=sn1}
N 140 990 140 1010 {lab=vss}
C {devices/lab_pin.sym} 140 1010 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 340 220 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=10}
N 360 190 360 170 {lab=coll}
C {devices/lab_pin.sym} 360 170 0 1 {name=l27 sig_type=std_logic lab=coll}
N 320 220 300 220 {lab=bt2}
C {devices/lab_pin.sym} 300 220 0 0 {name=l28 sig_type=std_logic lab=bt2}
N 360 250 360 270 {lab=m2}
C {devices/lab_pin.sym} 360 270 0 1 {name=l29 sig_type=std_logic lab=m2}
N 360 220 400 220 {lab=vss}
C {devices/lab_pin.sym} 400 220 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 340 420 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10}
N 360 390 360 370 {lab=m2}
C {devices/lab_pin.sym} 360 370 0 1 {name=l31 sig_type=std_logic lab=m2}
N 320 420 300 420 {lab=vb}
C {devices/lab_pin.sym} 300 420 0 0 {name=l32 sig_type=std_logic lab=vb}
N 360 450 360 470 {lab=e2}
C {devices/lab_pin.sym} 360 470 0 1 {name=l33 sig_type=std_logic lab=e2}
N 360 420 400 420 {lab=vss}
C {devices/lab_pin.sym} 400 420 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 340 580 0 0 {name=R2
w=2u
l=3.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 340 550 340 530 {lab=e2}
C {devices/lab_pin.sym} 340 530 0 0 {name=l35 sig_type=std_logic lab=e2}
N 340 610 340 630 {lab=vss}
C {devices/lab_pin.sym} 340 630 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 340 760 0 0 {name=R6
w=2u
l=3.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 340 730 340 710 {lab=vcas}
C {devices/lab_pin.sym} 340 710 0 0 {name=l37 sig_type=std_logic lab=vcas}
N 340 790 340 810 {lab=bt2}
C {devices/lab_pin.sym} 340 810 0 0 {name=l38 sig_type=std_logic lab=bt2}
C {sg13g2_pr/cap_cmim.sym} 480 760 0 0 {name=C6
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
N 480 730 480 710 {lab=bt2}
C {devices/lab_pin.sym} 480 710 0 0 {name=l39 sig_type=std_logic lab=bt2}
N 480 790 480 810 {lab=vss}
C {devices/lab_pin.sym} 480 810 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 340 960 0 0 {name=R10
w=1u
l=10u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 340 930 340 910 {lab=coll}
C {devices/lab_pin.sym} 340 910 0 0 {name=l41 sig_type=std_logic lab=coll}
N 340 990 340 1010 {lab=sn2}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l42 sig_type=std_logic lab=sn2}
C {sg13g2_pr/cap_cmim.sym} 480 960 0 0 {name=C10
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
N 480 930 480 910 {lab=sn2}
C {devices/lab_pin.sym} 480 910 0 0 {name=l43 sig_type=std_logic lab=sn2}
N 480 990 480 1010 {lab=vss}
C {devices/lab_pin.sym} 480 1010 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 220 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=10}
N 700 190 700 170 {lab=coll}
C {devices/lab_pin.sym} 700 170 0 1 {name=l45 sig_type=std_logic lab=coll}
N 660 220 640 220 {lab=bt3}
C {devices/lab_pin.sym} 640 220 0 0 {name=l46 sig_type=std_logic lab=bt3}
N 700 250 700 270 {lab=m3}
C {devices/lab_pin.sym} 700 270 0 1 {name=l47 sig_type=std_logic lab=m3}
N 700 220 740 220 {lab=vss}
C {devices/lab_pin.sym} 740 220 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 420 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=10}
N 700 390 700 370 {lab=m3}
C {devices/lab_pin.sym} 700 370 0 1 {name=l49 sig_type=std_logic lab=m3}
N 660 420 640 420 {lab=vb}
C {devices/lab_pin.sym} 640 420 0 0 {name=l50 sig_type=std_logic lab=vb}
N 700 450 700 470 {lab=e3}
C {devices/lab_pin.sym} 700 470 0 1 {name=l51 sig_type=std_logic lab=e3}
N 700 420 740 420 {lab=vss}
C {devices/lab_pin.sym} 740 420 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 680 580 0 0 {name=R3
w=2u
l=3.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 680 550 680 530 {lab=e3}
C {devices/lab_pin.sym} 680 530 0 0 {name=l53 sig_type=std_logic lab=e3}
N 680 610 680 630 {lab=vss}
C {devices/lab_pin.sym} 680 630 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 680 760 0 0 {name=R7
w=2u
l=3.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 680 730 680 710 {lab=vcas}
C {devices/lab_pin.sym} 680 710 0 0 {name=l55 sig_type=std_logic lab=vcas}
N 680 790 680 810 {lab=bt3}
C {devices/lab_pin.sym} 680 810 0 0 {name=l56 sig_type=std_logic lab=bt3}
C {sg13g2_pr/cap_cmim.sym} 820 760 0 0 {name=C7
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
N 820 730 820 710 {lab=bt3}
C {devices/lab_pin.sym} 820 710 0 0 {name=l57 sig_type=std_logic lab=bt3}
N 820 790 820 810 {lab=vss}
C {devices/lab_pin.sym} 820 810 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 680 960 0 0 {name=R11
w=1u
l=10u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 680 930 680 910 {lab=coll}
C {devices/lab_pin.sym} 680 910 0 0 {name=l59 sig_type=std_logic lab=coll}
N 680 990 680 1010 {lab=sn3}
C {devices/lab_pin.sym} 680 1010 0 0 {name=l60 sig_type=std_logic lab=sn3}
C {sg13g2_pr/cap_cmim.sym} 820 960 0 0 {name=C11
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
N 820 930 820 910 {lab=sn3}
C {devices/lab_pin.sym} 820 910 0 0 {name=l61 sig_type=std_logic lab=sn3}
N 820 990 820 1010 {lab=vss}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1020 220 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=10}
N 1040 190 1040 170 {lab=coll}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l63 sig_type=std_logic lab=coll}
N 1000 220 980 220 {lab=bt4}
C {devices/lab_pin.sym} 980 220 0 0 {name=l64 sig_type=std_logic lab=bt4}
N 1040 250 1040 270 {lab=m4}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l65 sig_type=std_logic lab=m4}
N 1040 220 1080 220 {lab=vss}
C {devices/lab_pin.sym} 1080 220 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1020 420 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=10}
N 1040 390 1040 370 {lab=m4}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l67 sig_type=std_logic lab=m4}
N 1000 420 980 420 {lab=vb}
C {devices/lab_pin.sym} 980 420 0 0 {name=l68 sig_type=std_logic lab=vb}
N 1040 450 1040 470 {lab=e4}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l69 sig_type=std_logic lab=e4}
N 1040 420 1080 420 {lab=vss}
C {devices/lab_pin.sym} 1080 420 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 1020 580 0 0 {name=R4
w=2u
l=3.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 1020 550 1020 530 {lab=e4}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l71 sig_type=std_logic lab=e4}
N 1020 610 1020 630 {lab=vss}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 1020 760 0 0 {name=R8
w=2u
l=3.5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 1020 730 1020 710 {lab=vcas}
C {devices/lab_pin.sym} 1020 710 0 0 {name=l73 sig_type=std_logic lab=vcas}
N 1020 790 1020 810 {lab=bt4}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l74 sig_type=std_logic lab=bt4}
C {sg13g2_pr/cap_cmim.sym} 1160 760 0 0 {name=C8
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
N 1160 730 1160 710 {lab=bt4}
C {devices/lab_pin.sym} 1160 710 0 0 {name=l75 sig_type=std_logic lab=bt4}
N 1160 790 1160 810 {lab=vss}
C {devices/lab_pin.sym} 1160 810 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 1020 960 0 0 {name=R12
w=1u
l=10u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 1020 930 1020 910 {lab=coll}
C {devices/lab_pin.sym} 1020 910 0 0 {name=l77 sig_type=std_logic lab=coll}
N 1020 990 1020 1010 {lab=sn4}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l78 sig_type=std_logic lab=sn4}
C {sg13g2_pr/cap_cmim.sym} 1160 960 0 0 {name=C12
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
N 1160 930 1160 910 {lab=sn4}
C {devices/lab_pin.sym} 1160 910 0 0 {name=l79 sig_type=std_logic lab=sn4}
N 1160 990 1160 1010 {lab=vss}
C {devices/lab_pin.sym} 1160 1010 0 0 {name=l80 sig_type=std_logic lab=vss}
T {bottom Nx=10: 0.78 mA per emitter at 31 mA in all; rsil ballast of 16.6 ohm drops 0.11 V} -40 320 0 0 0.3 0.3 {layer=8}
T {base feed and bypass, one a cell: 17 ohm from vcas and 3 pF to the cell's own emitter return.
The bypass loop's inductance makes the top device a negative resistance near 30 GHz, so the
loop is drawn short and the snubber below takes the rest} -40 660 0 0 0.3 0.3 {layer=8}
T {collector snubber, one a cell: 78 ohm and 75 fF load the collector above 10 GHz and leave
2.45 GHz alone (3.5 kohm there in all); they also cut the collector's third harmonic} -40 860 0 0 0.3 0.3 {layer=8}
