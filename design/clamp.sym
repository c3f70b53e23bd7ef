v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* clamp.sym  supply clamp symbol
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
B 5 -102.5 -2.5 -97.5 2.5 {name=vcc dir=inout sim_pinnumber=1}
B 5 -2.5 47.5 2.5 52.5 {name=vss_out dir=inout sim_pinnumber=2}
L 4 -100 0 -80 0 {}
T {vcc} -75 -6 0 0 0.2 0.2 {}
L 4 0 30 0 50 {}
T {vss_out} -10 15 0 0 0.2 0.2 {}
T {@symname} -75 -60 0 0 0.3 0.3 {}
T {@name} 75 -55 0 1 0.2 0.2 {}
