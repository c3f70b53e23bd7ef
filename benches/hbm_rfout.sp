* hbm_rfout.sp  +1 kV and -1 kV HBM on RFOUT, unpowered

.include design/core.spice
.include design/ribtankdriver.spice
.include benches/zap.inc

* ---------------------------------------------------------------- against the ground pins
* the paddle is grounded, every other pin open
Xzap_gp   out_gp  0 hbm_network vzap=1000
Xgnd_gp   vss_gp  vss_out_gp 0 ground_wires
Xdut_gp   rfin_gp out_gp vcc_gp vss_gp vss_out_gp en_gp iref_gp ribtankdriver

Xzap_gn   out_gn  0 hbm_network vzap=-1000
Xgnd_gn   vss_gn  vss_out_gn 0 ground_wires
Xdut_gn   rfin_gn out_gn vcc_gn vss_gn vss_out_gn en_gn iref_gn ribtankdriver

* ---------------------------------------------------------------- against VCC
* VCC is the bench ground, and the ground pins reach the circuit only
* through their wires to the floating paddle. vzap_vcc = 0 leaves these
* two copies at rest, for a run of the ground-pin zaps alone.
.param vzap_vcc = 1000
Xzap_vp   out_vp  0 hbm_network vzap={vzap_vcc}
Xgnd_vp   vss_vp  vss_out_vp paddle_vp ground_wires
Xdut_vp   rfin_vp out_vp 0 vss_vp vss_out_vp en_vp iref_vp ribtankdriver

Xzap_vn   out_vn  0 hbm_network vzap={-vzap_vcc}
Xgnd_vn   vss_vn  vss_out_vn paddle_vn ground_wires
Xdut_vn   rfin_vn out_vn 0 vss_vn vss_out_vn en_vn iref_vn ribtankdriver

* ---------------------------------------------------------------- waveform check
Xcal      short 0 hbm_network vzap=1000
Vshort    short 0 0

.control
save time i(vshort)
+ v(out_gp) v(xdut_gp.coll) v(vss_out_gp)
+ v(out_gn) v(xdut_gn.coll) v(vss_out_gn)
+ v(out_vp) v(xdut_vp.coll) v(vss_out_vp)
+ v(out_vn) v(xdut_vn.coll) v(vss_out_vn)

* every node starts at zero, only the network's capacitor is charged
tran 100p 250n uic

* collectors against the output stage's own ground, and the DC block
let coll_gp = v(xdut_gp.coll) - v(vss_out_gp)
let coll_gn = v(xdut_gn.coll) - v(vss_out_gn)
let coll_vp = v(xdut_vp.coll) - v(vss_out_vp)
let coll_vn = v(xdut_vn.coll) - v(vss_out_vn)
let block_gp = abs(v(out_gp) - v(xdut_gp.coll))
let block_gn = abs(v(out_gn) - v(xdut_gn.coll))
let block_vp = abs(v(out_vp) - v(xdut_vp.coll))
let block_vn = abs(v(out_vn) - v(xdut_vn.coll))
write hbm_rfout.raw i(vshort) coll_gp coll_gn coll_vp coll_vn block_gp block_gn block_vp block_vn
.endc
.end
