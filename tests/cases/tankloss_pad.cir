tank loss of a resistive L-pad into a 40 + j30 ohm load at 2.45 GHz
* shunt 100 ohm and series 10 ohm as the tank, sense sources as in benches/tankloss.sp
Vsrc    src  0    dc 0 ac 1
Rsrc    src  rfin 50
Vtank   rfin a    0
Rshunt  a    0    100
Rseries a    b    10
Vin     b    in   0
Rload   in   c    40
Lload   c    0    {30 / (2 * 3.14159265358979 * 2.45e9)}
.control
ac lin 11 2.40e9 2.50e9
write tankloss.raw frequency v(rfin) v(in) i(vtank) i(vin)
.endc
.end
