* ------------------------------------------------------------------------
* ribtankdriver.spice  input tank, core, choke and output tank
* ------------------------------------------------------------------------

.subckt ribtankdriver rfin rfout vcc vss vss_out en iref

* L-C input tank, outside the core
Xtank  rfin in vss                              tank

Xcore  vcc vss vss_out en iref in coll rfout    core

* choke, tuned by the output stage's collector capacitance; above the 4 nH
* that the collector alone would take, because the output tank's coil
* loads the DC block inductively
Xchoke vcc coll                                 coil l=4.7n

* output tank: the shunt coil carries an RFOUT discharge to vss_out, and the
* core's DC block is its series element
Xout_tank rfout vss_out                         coil l=12n

.ends ribtankdriver
