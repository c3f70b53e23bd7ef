v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* enclamp.sym  enable clamp symbol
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
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=inout sim_pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=en_int dir=inout sim_pinnumber=2}
B 5 -2.5 -52.5 2.5 -47.5 {name=vcc dir=inout sim_pinnumber=3}
B 5 -22.5 47.5 -17.5 52.5 {name=vss dir=inout sim_pinnumber=4}
B 5 17.5 47.5 22.5 52.5 {name=vss_out dir=inout sim_pinnumber=5}
L 4 -100 0 -80 0 {}
T {en} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {en_int} 75 -6 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
T {vcc} -10 -27 0 0 0.2 0.2 {}
L 4 -20 30 -20 50 {}
T {vss} -30 15 0 0 0.2 0.2 {}
L 4 20 30 20 50 {}
T {vss_out} 10 15 0 0 0.2 0.2 {}
T {@symname} -75 -60 0 0 0.3 0.3 {}
T {@name} 75 -55 0 1 0.2 0.2 {}
