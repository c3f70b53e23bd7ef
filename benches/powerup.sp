* powerup.sp  VCC ramped to 2.7 V in 20 us and in 1 us, EN high

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/reference.inc

* slow copy: 20 us ramp from 3 us, held 20 us. Its bias HBTs, near zero
* current while the fast copy's clamp fires, stall the run at -40 C, so it
* starts once the fast copy's clamp has let go, and the step stays at most
* 20 ns for the same reason.
Vvcc1  vcc1    0     pwl(0 0 3u 0 23u 2.7)
Ren1   vcc1    en1   1k
Xiref1 iref1   0     iref_source ramp=23u
Rin1   rfin1   0     50
Rload1 rfout1  0     50
Xdut1  rfin1 rfout1 vcc1 0 0 en1 iref1 ribtankdriver

* fast copy: 1 us ramp, held 20 us
Vvcc2  vcc2    0     pwl(0 0 1u 2.7)
Ren2   vcc2    en2   1k
Xiref2 iref2   0     iref_source ramp=1u
Rin2   rfin2   0     50
Rload2 rfout2  0     50
Xdut2  rfin2 rfout2 vcc2 0 0 en2 iref2 ribtankdriver

.control
* Magic numbers the extracted MOS devices in no fixed order, so the clamp's
* devices are looked up by their nets in this run's cells: clamp_probes
* writes the save list of every MOS with its channel on vcc (only the clamp's)
* into a command file. Its source also loads an empty circuit, so setcirc 2
* returns to this one.
shell PYTHONPATH=$ROOT python3 -m measure.clamp_probes cells.spice xdut1.xcore xdut2.xcore --out clamp_probes.cir
source clamp_probes.cir
setcirc 2
save time i(vvcc1) i(vvcc2) $clamp_probes
tran 20n 43u 0 20n uic
write powerup.raw
.endc
.end
