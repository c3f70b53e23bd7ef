v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -270 1700 -270 {}
T {bias.sch  reference, enable switch, line clamp and cascode sink} -300 -260 0 0 0.5 0.5 {}
L 4 -300 -220 1700 -220 {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -280 -130 0 0 {name=p2 lab=en_int}
C {devices/iopin.sym} -280 -100 0 0 {name=p3 lab=vb_drv}
C {devices/iopin.sym} -280 -70 0 0 {name=p4 lab=vb_out}
C {devices/iopin.sym} -280 -40 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} -280 -10 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -280 20 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -280 50 0 0 {name=p8 lab=vss_out}
T {vcas sink, 2 mA through the 261 ohm divider top sets vcas 0.52 V below the filtered feed, slope one} -40 450 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
N 20 -130 20 -150 {lab=iref}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=iref}
N -20 -100 -40 -100 {lab=iref}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l2 sig_type=std_logic lab=iref}
N 20 -70 20 -50 {lab=refc}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=refc}
N 20 -100 60 -100 {lab=vss_out}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l4 sig_type=std_logic lab=vss_out}
T {diode drops the reference's Vce below
1.6 V} -40 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 340 -100 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
N 360 -130 360 -150 {lab=refc}
C {devices/lab_pin.sym} 360 -150 0 1 {name=l5 sig_type=std_logic lab=refc}
N 320 -100 300 -100 {lab=bint}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l6 sig_type=std_logic lab=bint}
N 360 -70 360 -50 {lab=eref}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l7 sig_type=std_logic lab=eref}
N 360 -100 400 -100 {lab=vss_out}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l8 sig_type=std_logic lab=vss_out}
T {reference device} 300 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 680 -100 0 0 {name=R1
w=1u
l=125u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 680 -130 680 -150 {lab=eref}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l9 sig_type=std_logic lab=eref}
N 680 -70 680 -50 {lab=vss}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l10 sig_type=std_logic lab=vss}
T {884 ohm rsil, scaled to the ballast
plus the density-ratio Vbe} 640 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1020 -100 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
N 1040 -130 1040 -150 {lab=hc}
C {devices/lab_pin.sym} 1040 -150 0 1 {name=l11 sig_type=std_logic lab=hc}
N 1000 -100 980 -100 {lab=iref}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l12 sig_type=std_logic lab=iref}
N 1040 -70 1040 -50 {lab=bint}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l13 sig_type=std_logic lab=bint}
N 1040 -100 1080 -100 {lab=vss_out}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l14 sig_type=std_logic lab=vss_out}
T {beta helper} 980 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1360 -100 0 0 {name=R2
w=1u
l=11.4u
model=rppd
body=vss_out
spiceprefix=X
b=0
m=1}
N 1360 -130 1360 -150 {lab=vcc}
C {devices/lab_pin.sym} 1360 -150 0 0 {name=l15 sig_type=std_logic lab=vcc}
N 1360 -70 1360 -50 {lab=hc}
C {devices/lab_pin.sym} 1360 -50 0 0 {name=l16 sig_type=std_logic lab=hc}
T {3 kohm keeps the helper's Vce below
1.6 V at 2.7 V} 1320 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M1
l=0.45u
w=200u
ng=4
m=1
as=53.0p
ad=38.0p
ps=302.12u
pd=201.52u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 190 20 170 {lab=bint}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=bint}
N -20 220 -40 220 {lab=en_int}
C {devices/lab_pin.sym} -40 220 0 0 {name=l18 sig_type=std_logic lab=en_int}
N 20 250 20 270 {lab=bline}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=bline}
N 20 220 100 220 {lab=vss_out}
C {devices/lab_pin.sym} 100 220 0 1 {name=l20 sig_type=std_logic lab=vss_out}
T {enable switch, 200 um for a small drop
at 1.3 V of gate drive, in four fingers of
50 um because each finger is one extracted
device in every transient testbench; junction
areas of 3 source and 2 drain strips
(0.34 um outer, 0.38 um inner)} -40 290 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 340 220 0 0 {name=R3
w=0.5u
l=19u
model=rppd
body=vss_out
spiceprefix=X
b=0
m=1}
N 340 190 340 170 {lab=bline}
C {devices/lab_pin.sym} 340 170 0 0 {name=l21 sig_type=std_logic lab=bline}
N 340 250 340 270 {lab=vss}
C {devices/lab_pin.sym} 340 270 0 0 {name=l22 sig_type=std_logic lab=vss}
T {10 kohm pull-down to vss, beside the
clamp M4, which alone holds the line
down once the stages have conducted} 300 290 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 680 220 0 0 {name=R4
w=1u
l=2u
model=rppd
body=vss_out
spiceprefix=X
b=0
m=1}
N 680 190 680 170 {lab=bline}
C {devices/lab_pin.sym} 680 170 0 0 {name=l23 sig_type=std_logic lab=bline}
N 680 250 680 270 {lab=vb_out}
C {devices/lab_pin.sym} 680 270 0 0 {name=l24 sig_type=std_logic lab=vb_out}
T {base feeds} 640 290 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1020 220 0 0 {name=R5
w=1u
l=4u
model=rppd
body=vss_out
spiceprefix=X
b=0
m=1}
N 1020 190 1020 170 {lab=bline}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l25 sig_type=std_logic lab=bline}
N 1020 250 1020 270 {lab=vb_drv}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l26 sig_type=std_logic lab=vb_drv}
C {sg13g2_pr/npn13G2.sym} 0 540 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=4}
N 20 510 20 490 {lab=csc}
C {devices/lab_pin.sym} 20 490 0 1 {name=l27 sig_type=std_logic lab=csc}
N -20 540 -40 540 {lab=bline}
C {devices/lab_pin.sym} -40 540 0 0 {name=l28 sig_type=std_logic lab=bline}
N 20 570 20 590 {lab=ecs}
C {devices/lab_pin.sym} 20 590 0 1 {name=l29 sig_type=std_logic lab=ecs}
N 20 540 60 540 {lab=vss_out}
C {devices/lab_pin.sym} 60 540 0 1 {name=l30 sig_type=std_logic lab=vss_out}
C {sg13g2_pr/rsil.sym} 340 540 0 0 {name=R6
w=4u
l=35.2u
model=rsil
body=vss_out
spiceprefix=X
b=0
m=1}
N 340 510 340 490 {lab=ecs}
C {devices/lab_pin.sym} 340 490 0 0 {name=l31 sig_type=std_logic lab=ecs}
N 340 570 340 590 {lab=vss}
C {devices/lab_pin.sym} 340 590 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 680 540 0 0 {name=R7
w=6u
l=5.78u
model=rppd
body=vss_out
spiceprefix=X
b=0
m=1}
N 680 510 680 490 {lab=vcc}
C {devices/lab_pin.sym} 680 490 0 0 {name=l33 sig_type=std_logic lab=vcc}
N 680 570 680 590 {lab=vcas}
C {devices/lab_pin.sym} 680 590 0 0 {name=l34 sig_type=std_logic lab=vcas}
C {sg13g2_pr/rppd.sym} 1020 540 0 0 {name=R8
w=4u
l=4.76u
model=rppd
body=vss_out
spiceprefix=X
b=0
m=1}
N 1020 510 1020 490 {lab=vcas}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l35 sig_type=std_logic lab=vcas}
N 1020 570 1020 590 {lab=csc}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l36 sig_type=std_logic lab=csc}
T {326 ohm keeps the sink's Vce below 1.6
V at 2.7 V} 980 610 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 680 860 0 0 {name=C1
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
N 680 830 680 810 {lab=vss}
C {devices/lab_pin.sym} 680 810 0 0 {name=l41 sig_type=std_logic lab=vss}
N 680 890 680 910 {lab=bline}
C {devices/lab_pin.sym} 680 910 0 0 {name=l42 sig_type=std_logic lab=bline}
T {2.4 pF keeps RF from the base feeds
off the bias line and the IREF pin;
vss on the top plate, off the substrate} 640 930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 220 0 0 {name=M4
l=0.45u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1380 190 1380 170 {lab=bline}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l43 sig_type=std_logic lab=bline}
N 1340 220 1320 220 {lab=off}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l44 sig_type=std_logic lab=off}
N 1380 250 1380 270 {lab=vss_out}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l45 sig_type=std_logic lab=vss_out}
N 1380 220 1420 220 {lab=vss_out}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l46 sig_type=std_logic lab=vss_out}
T {bias-line clamp, on while EN is low. About
0.5 kohm at fast_hot, so that the avalanche
current that flows out of the bases there once
the stages conduct cannot hold the line up, as
it can against R3 alone. No wider, because its
drain loads the bias line, an RF ground of vss,
toward vss_out. Source on vss_out, its body} 1320 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 540 0 0 {name=M5
l=0.4u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1380 510 1380 490 {lab=vcc}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l47 sig_type=std_logic lab=vcc}
N 1340 540 1320 540 {lab=en_int}
C {devices/lab_pin.sym} 1320 540 0 0 {name=l48 sig_type=std_logic lab=en_int}
N 1380 570 1380 590 {lab=off}
C {devices/lab_pin.sym} 1380 590 0 1 {name=l49 sig_type=std_logic lab=off}
N 1380 540 1420 540 {lab=vcc}
C {devices/lab_pin.sym} 1420 540 0 1 {name=l50 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 860 0 0 {name=M6
l=0.45u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1380 830 1380 810 {lab=off}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l51 sig_type=std_logic lab=off}
N 1340 860 1320 860 {lab=en_int}
C {devices/lab_pin.sym} 1320 860 0 0 {name=l52 sig_type=std_logic lab=en_int}
N 1380 890 1380 910 {lab=vss_out}
C {devices/lab_pin.sym} 1380 910 0 1 {name=l53 sig_type=std_logic lab=vss_out}
N 1380 860 1420 860 {lab=vss_out}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l54 sig_type=std_logic lab=vss_out}
T {inverter for the clamp's gate, small: it
drives one 4 um gate. On vss_out like the clamp} 1320 930 0 0 0.25 0.25 {}
