* tankloss.sp  input tank loss into the driver's input

.include design/core.spice
.include build/xschem/tank.spice
.include build/xschem/coil.spice
.include benches/reference.inc

* supply, enable and reference
Vvcc  vcc    0  {vdd}
Ven   en_src 0  {vdd}
Ren   en_src en 1k
Xiref iref 0 iref_source

* 50 ohm source and load
Vsrc  src   0 dc 0 ac 1
Rsrc  src   rfin 50
Rload rfout 0 50

* top level from its cells, with sense sources either side of the tank
Vtank  rfin      tank_rfin 0
Xtank  tank_rfin tank_in   0        tank
Vin    tank_in   in        0
Xcore  vcc 0 0 en iref in coll rfout  core
Xchoke vcc coll                     coil l=4.7n
Xout_tank rfout 0                   coil l=12n

.control
save v(rfin) v(in) i(vtank) i(vin)
ac lin 11 2.40e9 2.50e9
write tankloss.raw frequency v(rfin) v(in) i(vtank) i(vin)
.endc
.end
