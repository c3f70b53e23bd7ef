v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* coil.sym  lossy coil symbol, l sets the inductance
* ----------------------------------------------------------------------
* xschem 3.4.7 writes no template parameters on the .subckt line of the top
* cell, so the literal @l=2.5n token in format puts the default there when
* coil.sch is netlisted alone. extra=l stops the template from repeating it in
* a parent's netlist. Keep the token and the template default equal.
}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @l=2.5n @symname l=@l"
template="name=L1
spiceprefix=X
l=2.5n"
extra="l"
}
V {}
S {}
E {}
L 4 0 -30 0 -22.5 {}
L 4 0 22.5 0 30 {}
A 4 0 -15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 15 7.5 90 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=n dir=inout sim_pinnumber=2}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {l=@l} 15 -6.25 0 0 0.2 0.2 {}
T {Q=10} 15 6.25 0 0 0.2 0.2 {layer=13}
