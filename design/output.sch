v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -270 1900 -270 {}
T {output.sch  four-cell cascode output stage with DC block} -300 -260 0 0 0.5 0.5 {}
L 4 -300 -220 1900 -220 {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=int}
C {devices/iopin.sym} -280 -130 0 0 {name=p2 lab=coll}
C {devices/iopin.sym} -280 -100 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -280 -70 0 0 {name=p4 lab=vb}
C {devices/iopin.sym} -280 -40 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} -280 20 0 0 {name=p7 lab=vss_out}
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
C {sg13g2_pr/cap_cmim.sym} 480 -100 0 0 {name=C2
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
N 480 -130 480 -150 {lab=vcas}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l3 sig_type=std_logic lab=vcas}
N 480 -70 480 -50 {lab=vss_out}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l4 sig_type=std_logic lab=vss_out}
T {vcas line bypass, 3 pF, keeps the avalanche
ripple of the four bases off the bias} 440 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 960 -100 0 0 {name=C3
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
N 960 -130 960 -150 {lab=snub}
C {devices/lab_pin.sym} 960 -150 0 0 {name=l5 sig_type=std_logic lab=snub}
N 960 -70 960 -50 {lab=vss_out}
C {devices/lab_pin.sym} 960 -50 0 0 {name=l6 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 1200 -100 0 0 {name=R14
w=4u
l=13u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 1200 -130 1200 -150 {lab=out}
C {devices/lab_pin.sym} 1200 -150 0 0 {name=l104 sig_type=std_logic lab=out}
N 1200 -70 1200 -50 {lab=snub}
C {devices/lab_pin.sym} 1200 -50 0 0 {name=l105 sig_type=std_logic lab=snub}
T {output snubber, 25 ohm and 0.5 pF: damps the
ground-wire resonance near 14 GHz in the package, and
its in-band susceptance tunes the choke} 920 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -100 0 0 {name=C4
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X}
N 1440 -130 1440 -150 {lab=coll}
C {devices/lab_pin.sym} 1440 -150 0 0 {name=l7 sig_type=std_logic lab=coll}
N 1440 -70 1440 -50 {lab=out}
C {devices/lab_pin.sym} 1440 -50 0 0 {name=l8 sig_type=std_logic lab=out}
T {DC block, 8.4 pF} 1400 -30 0 0 0.25 0.25 {}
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
N 20 220 60 220 {lab=vss_out}
C {devices/lab_pin.sym} 60 220 0 1 {name=l12 sig_type=std_logic lab=vss_out}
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
N 20 420 60 420 {lab=vss_out}
C {devices/lab_pin.sym} 60 420 0 1 {name=l16 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 0 580 0 0 {name=R1
w=12u
l=26.6u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 0 550 0 530 {lab=e1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l17 sig_type=std_logic lab=e1}
N 0 610 0 630 {lab=vss_out}
C {devices/lab_pin.sym} 0 630 0 0 {name=l18 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=R5
w=2u
l=3.5u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 0 770 0 750 {lab=vcas}
C {devices/lab_pin.sym} 0 750 0 0 {name=l19 sig_type=std_logic lab=vcas}
N 0 830 0 850 {lab=bt1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l20 sig_type=std_logic lab=bt1}
C {sg13g2_pr/cap_cmim.sym} 240 800 0 0 {name=C5
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
N 240 770 240 750 {lab=bt1}
C {devices/lab_pin.sym} 240 750 0 0 {name=l21 sig_type=std_logic lab=bt1}
N 240 830 240 850 {lab=vss_out}
C {devices/lab_pin.sym} 240 850 0 0 {name=l22 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 0 1020 0 0 {name=R9
w=1u
l=10u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 0 990 0 970 {lab=coll}
C {devices/lab_pin.sym} 0 970 0 0 {name=l23 sig_type=std_logic lab=coll}
N 0 1050 0 1070 {lab=sn1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l24 sig_type=std_logic lab=sn1}
C {sg13g2_pr/cap_cmim.sym} 240 1020 0 0 {name=C9
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
N 240 990 240 970 {lab=sn1}
C {devices/lab_pin.sym} 240 970 0 0 {name=l25 sig_type=std_logic lab=sn1}
N 240 1050 240 1070 {lab=vss_out}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l26 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 480 220 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=10}
N 500 190 500 170 {lab=coll}
C {devices/lab_pin.sym} 500 170 0 1 {name=l27 sig_type=std_logic lab=coll}
N 460 220 440 220 {lab=bt2}
C {devices/lab_pin.sym} 440 220 0 0 {name=l28 sig_type=std_logic lab=bt2}
N 500 250 500 270 {lab=m2}
C {devices/lab_pin.sym} 500 270 0 1 {name=l29 sig_type=std_logic lab=m2}
N 500 220 540 220 {lab=vss_out}
C {devices/lab_pin.sym} 540 220 0 1 {name=l30 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 480 420 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10}
N 500 390 500 370 {lab=m2}
C {devices/lab_pin.sym} 500 370 0 1 {name=l31 sig_type=std_logic lab=m2}
N 460 420 440 420 {lab=vb}
C {devices/lab_pin.sym} 440 420 0 0 {name=l32 sig_type=std_logic lab=vb}
N 500 450 500 470 {lab=e2}
C {devices/lab_pin.sym} 500 470 0 1 {name=l33 sig_type=std_logic lab=e2}
N 500 420 540 420 {lab=vss_out}
C {devices/lab_pin.sym} 540 420 0 1 {name=l34 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 480 580 0 0 {name=R2
w=12u
l=26.6u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 480 550 480 530 {lab=e2}
C {devices/lab_pin.sym} 480 530 0 0 {name=l35 sig_type=std_logic lab=e2}
N 480 610 480 630 {lab=vss_out}
C {devices/lab_pin.sym} 480 630 0 0 {name=l36 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 480 800 0 0 {name=R6
w=2u
l=3.5u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 480 770 480 750 {lab=vcas}
C {devices/lab_pin.sym} 480 750 0 0 {name=l37 sig_type=std_logic lab=vcas}
N 480 830 480 850 {lab=bt2}
C {devices/lab_pin.sym} 480 850 0 0 {name=l38 sig_type=std_logic lab=bt2}
C {sg13g2_pr/cap_cmim.sym} 720 800 0 0 {name=C6
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
N 720 770 720 750 {lab=bt2}
C {devices/lab_pin.sym} 720 750 0 0 {name=l39 sig_type=std_logic lab=bt2}
N 720 830 720 850 {lab=vss_out}
C {devices/lab_pin.sym} 720 850 0 0 {name=l40 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 480 1020 0 0 {name=R10
w=1u
l=10u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 480 990 480 970 {lab=coll}
C {devices/lab_pin.sym} 480 970 0 0 {name=l41 sig_type=std_logic lab=coll}
N 480 1050 480 1070 {lab=sn2}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l42 sig_type=std_logic lab=sn2}
C {sg13g2_pr/cap_cmim.sym} 720 1020 0 0 {name=C10
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
N 720 990 720 970 {lab=sn2}
C {devices/lab_pin.sym} 720 970 0 0 {name=l43 sig_type=std_logic lab=sn2}
N 720 1050 720 1070 {lab=vss_out}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l44 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 960 220 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=10}
N 980 190 980 170 {lab=coll}
C {devices/lab_pin.sym} 980 170 0 1 {name=l45 sig_type=std_logic lab=coll}
N 940 220 920 220 {lab=bt3}
C {devices/lab_pin.sym} 920 220 0 0 {name=l46 sig_type=std_logic lab=bt3}
N 980 250 980 270 {lab=m3}
C {devices/lab_pin.sym} 980 270 0 1 {name=l47 sig_type=std_logic lab=m3}
N 980 220 1020 220 {lab=vss_out}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l48 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 960 420 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=10}
N 980 390 980 370 {lab=m3}
C {devices/lab_pin.sym} 980 370 0 1 {name=l49 sig_type=std_logic lab=m3}
N 940 420 920 420 {lab=vb}
C {devices/lab_pin.sym} 920 420 0 0 {name=l50 sig_type=std_logic lab=vb}
N 980 450 980 470 {lab=e3}
C {devices/lab_pin.sym} 980 470 0 1 {name=l51 sig_type=std_logic lab=e3}
N 980 420 1020 420 {lab=vss_out}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l52 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 960 580 0 0 {name=R3
w=12u
l=26.6u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 960 550 960 530 {lab=e3}
C {devices/lab_pin.sym} 960 530 0 0 {name=l53 sig_type=std_logic lab=e3}
N 960 610 960 630 {lab=vss_out}
C {devices/lab_pin.sym} 960 630 0 0 {name=l54 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 960 800 0 0 {name=R7
w=2u
l=3.5u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 960 770 960 750 {lab=vcas}
C {devices/lab_pin.sym} 960 750 0 0 {name=l55 sig_type=std_logic lab=vcas}
N 960 830 960 850 {lab=bt3}
C {devices/lab_pin.sym} 960 850 0 0 {name=l56 sig_type=std_logic lab=bt3}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C7
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
N 1200 770 1200 750 {lab=bt3}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l57 sig_type=std_logic lab=bt3}
N 1200 830 1200 850 {lab=vss_out}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l58 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 960 1020 0 0 {name=R11
w=1u
l=10u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 960 990 960 970 {lab=coll}
C {devices/lab_pin.sym} 960 970 0 0 {name=l59 sig_type=std_logic lab=coll}
N 960 1050 960 1070 {lab=sn3}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l60 sig_type=std_logic lab=sn3}
C {sg13g2_pr/cap_cmim.sym} 1200 1020 0 0 {name=C11
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
N 1200 990 1200 970 {lab=sn3}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l61 sig_type=std_logic lab=sn3}
N 1200 1050 1200 1070 {lab=vss_out}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l62 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 1440 220 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=10}
N 1460 190 1460 170 {lab=coll}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l63 sig_type=std_logic lab=coll}
N 1420 220 1400 220 {lab=bt4}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l64 sig_type=std_logic lab=bt4}
N 1460 250 1460 270 {lab=m4}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l65 sig_type=std_logic lab=m4}
N 1460 220 1500 220 {lab=vss_out}
C {devices/lab_pin.sym} 1500 220 0 1 {name=l66 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/npn13G2.sym} 1440 420 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=10}
N 1460 390 1460 370 {lab=m4}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l67 sig_type=std_logic lab=m4}
N 1420 420 1400 420 {lab=vb}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l68 sig_type=std_logic lab=vb}
N 1460 450 1460 470 {lab=e4}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l69 sig_type=std_logic lab=e4}
N 1460 420 1500 420 {lab=vss_out}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l70 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 1440 580 0 0 {name=R4
w=12u
l=26.6u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 1440 550 1440 530 {lab=e4}
C {devices/lab_pin.sym} 1440 530 0 0 {name=l71 sig_type=std_logic lab=e4}
N 1440 610 1440 630 {lab=vss_out}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l72 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 1440 800 0 0 {name=R8
w=2u
l=3.5u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 1440 770 1440 750 {lab=vcas}
C {devices/lab_pin.sym} 1440 750 0 0 {name=l73 sig_type=std_logic lab=vcas}
N 1440 830 1440 850 {lab=bt4}
C {devices/lab_pin.sym} 1440 850 0 0 {name=l74 sig_type=std_logic lab=bt4}
C {sg13g2_pr/cap_cmim.sym} 1680 800 0 0 {name=C8
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
N 1680 770 1680 750 {lab=bt4}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l75 sig_type=std_logic lab=bt4}
N 1680 830 1680 850 {lab=vss_out}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l76 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 1440 1020 0 0 {name=R12
w=1u
l=10u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 1440 990 1440 970 {lab=coll}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l77 sig_type=std_logic lab=coll}
N 1440 1050 1440 1070 {lab=sn4}
C {devices/lab_pin.sym} 1440 1070 0 0 {name=l78 sig_type=std_logic lab=sn4}
C {sg13g2_pr/cap_cmim.sym} 1680 1020 0 0 {name=C12
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
N 1680 990 1680 970 {lab=sn4}
C {devices/lab_pin.sym} 1680 970 0 0 {name=l79 sig_type=std_logic lab=sn4}
N 1680 1050 1680 1070 {lab=vss_out}
C {devices/lab_pin.sym} 1680 1070 0 0 {name=l80 sig_type=std_logic lab=vss_out}
T {bottom Nx=10: 0.78 mA per emitter at 31 mA in all; rsil ballast of 16.3 ohm, 16.7 with its drawn wiring, drops 0.11 V;
12 um wide: its heads' Metal1 carries 1.5 times the cell's compressed current at fast_hot} -40 320 0 0 0.3 0.3 {layer=8}
T {base feed and bypass, one a cell: 17 ohm from vcas and 3 pF to the cell's own emitter return.
The bypass loop's inductance makes the top device a negative resistance near 30 GHz, so the
loop is drawn short and the snubber below takes the rest} -40 650 0 0 0.3 0.3 {layer=8}
T {collector snubber, one a cell: 78 ohm and 75 fF load the collector above 10 GHz and leave
2.45 GHz alone (3.5 kohm there in all); they also cut the collector's third harmonic} -40 890 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/rppd.sym} 1900 -100 0 0 {name=R13
w=1u
l=5.5u
model=rppd
body=vss_out
spiceprefix=X
b=0
m=1}
N 1900 -130 1900 -150 {lab=coll}
C {devices/lab_pin.sym} 1900 -150 0 0 {name=l81 sig_type=std_logic lab=coll}
N 1900 -70 1900 -50 {lab=fb}
C {devices/lab_pin.sym} 1900 -50 0 0 {name=l82 sig_type=std_logic lab=fb}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 0 0 {name=C14
model=cap_cmim
w=4.4u
l=4.4u
m=1
spiceprefix=X}
N 2100 -130 2100 -150 {lab=coll}
C {devices/lab_pin.sym} 2100 -150 0 0 {name=l83 sig_type=std_logic lab=coll}
N 2100 -70 2100 -50 {lab=fb}
C {devices/lab_pin.sym} 2100 -50 0 0 {name=l84 sig_type=std_logic lab=fb}
C {sg13g2_pr/cap_cmim.sym} 2300 -100 0 0 {name=C13
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
N 2300 -130 2300 -150 {lab=fb}
C {devices/lab_pin.sym} 2300 -150 0 0 {name=l85 sig_type=std_logic lab=fb}
N 2300 -70 2300 -50 {lab=vb}
C {devices/lab_pin.sym} 2300 -50 0 0 {name=l86 sig_type=std_logic lab=vb}
T {shunt feedback from the collector to the bottom bases: 1.5 kohm rppd sets
the stage's gain and output resistance, so |S22| stays low in the package and the
gain spread over the corners halves; 30 fF across it deepens the feedback above
5 GHz, and 2 pF blocks the DC} 1860 -30 0 0 0.3 0.3 {layer=8}
