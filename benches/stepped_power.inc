* ------------------------------------------------------------------------
* stepped_power.inc  available-power staircase, 50 ohm source and load
* ------------------------------------------------------------------------

* The including deck sets f0, tstep, pstart, pstep and nsteps, and places
* its amplifier between rfin and rfout.
Bpav   pav 0 v = {pstart} + {pstep} * min(floor(time / {tstep}), {nsteps - 1})
Bsrc   src 0 v = sqrt(8 * 50 * 1m * pow(10, v(pav) / 10)) * sin(2 * pi * {f0} * time)
Rsrc   src rf_s 50
Vsense rf_s rfin 0
Rload  rfout 0 50

.tran 8p {nsteps * tstep}
