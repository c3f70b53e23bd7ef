v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* driver.sym  common-emitter driver symbol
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
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=in dir=inout sim_pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=int dir=inout sim_pinnumber=2}
B 5 -102.5 7.5 -97.5 12.5 {name=vb dir=inout sim_pinnumber=3}
B 5 -2.5 -72.5 2.5 -67.5 {name=vcc dir=inout sim_pinnumber=4}
B 5 -22.5 67.5 -17.5 72.5 {name=vss dir=inout sim_pinnumber=5}
B 5 17.5 67.5 22.5 72.5 {name=vss_out dir=inout sim_pinnumber=6}
L 4 -100 -10 -80 -10 {}
T {in} -75 -16 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {int} 75 -6 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {vb} -75 4 0 0 0.2 0.2 {}
L 4 0 -70 0 -50 {}
T {vcc} -10 -47 0 0 0.2 0.2 {}
L 4 -20 50 -20 70 {}
T {vss} -30 35 0 0 0.2 0.2 {}
L 4 20 50 20 70 {}
T {vss_out} 10 35 0 0 0.2 0.2 {}
T {@symname} -75 -80 0 0 0.3 0.3 {}
T {@name} 75 -75 0 1 0.2 0.2 {}
