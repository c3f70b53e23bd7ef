* powerup_fast.sp  VCC ramped to vdd (2.7 V) in 1 us, EN high

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

* a ramp twenty times faster than rated, held 20 us, after which the clamp
* must have let go
Vvcc   vcc    0     pwl(0 0 1u {vdd})
Ren    vcc    en    1k
Xiref  iref   0     iref_source ramp=1u
Rin    rfin   0     50
Rload  rfout  0     50
Xdut   rfin rfout vcc 0 0 en iref ribtankdriver

.control
* Magic numbers the extracted MOS devices in no fixed order, so the clamp's
* devices are looked up by their nets in this run's cells: clamp_probes
* writes the save list of every MOS with its channel on vcc (only the clamp's)
* into a command file. Its source also loads an empty circuit, so setcirc 2
* returns to this one.
shell PYTHONPATH=$ROOT python3 -m measure.clamp_probes cells.spice xdut.xcore --out clamp_probes.cir
source clamp_probes.cir
setcirc 2
save time i(vvcc) $clamp_probes
tran 20n 21u 0 20n uic
write powerup_fast.raw
.endc
.end
