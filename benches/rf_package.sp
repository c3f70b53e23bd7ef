* rf_package.sp  supply clamp under 2.45 GHz at the rated input, in the package

.include design/core.spice
.include design/ribtankdriver.spice
.include design/pad.spice
.include benches/reference.inc

.param f0  = 2.45e9
.param pav = -10

* The figures are a mean current far below its limit and a ripple, so a
* looser reltol than the project's serves and halves the run time.
.options reltol=1e-3

* the paddle is the bench ground, VCC reaches its pad through 1 nH
Vpaddle paddle 0 0
.include benches/package.inc

* source and load returned to the paddle, RF on from t = 0
Vsrc  src   paddle sin(0 {sqrt(8 * 50 * 1m * pow(10, pav / 10))} {f0})
Rsrc  src   rfin   50
Rload rfout paddle 50

.control
* the clamp's devices, looked up by their nets as in powerup.sp
shell PYTHONPATH=$ROOT python3 -m measure.clamp_probes cells.spice xdut.xcore --out clamp_probes.cir
source clamp_probes.cir
setcirc 2
save time v(vcc) $clamp_probes
tran 20p 300n
write rf_package.raw
.endc
.end
