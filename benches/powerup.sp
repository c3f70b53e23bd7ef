* powerup.sp  VCC ramped to vdd (2.7 V) in 20 us, EN high

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

* the rated 20 us ramp, held 20 us
Vvcc   vcc    0     pwl(0 0 20u {vdd})
Ren    vcc    en    1k
Xiref  iref   0     iref_source ramp=20u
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
tran 20n 40u 0 20n uic
write powerup.raw
.endc
.end
