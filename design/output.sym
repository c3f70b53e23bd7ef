v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* output.sym  cascode output stage symbol
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=int dir=inout sim_pinnumber=1}
B 5 97.5 -12.5 102.5 -7.5 {name=coll dir=inout sim_pinnumber=2}
B 5 97.5 7.5 102.5 12.5 {name=out dir=inout sim_pinnumber=3}
B 5 -102.5 -2.5 -97.5 2.5 {name=vb dir=inout sim_pinnumber=4}
B 5 -102.5 17.5 -97.5 22.5 {name=vcas dir=inout sim_pinnumber=5}
B 5 -2.5 87.5 2.5 92.5 {name=vss_out dir=inout sim_pinnumber=6}
L 4 -100 -20 -80 -20 {}
T {int} -75 -26 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {coll} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {out} 75 4 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {vb} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vcas} -75 14 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {vss_out} -10 55 0 0 0.2 0.2 {}
T {@symname} -75 -100 0 0 0.3 0.3 {}
T {@name} 75 -95 0 1 0.2 0.2 {}
