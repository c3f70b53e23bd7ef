* ------------------------------------------------------------------------
* ribtankdriver.spice  input tank, core and output choke
* ------------------------------------------------------------------------

.subckt ribtankdriver rfin rfout vcc vss vss_out en iref

* L-C input tank, outside the core
Xtank  rfin in vss                              tank

Xcore  vcc vss vss_out en iref in coll rfout    core

* 4 nH choke tuned by the output stage's collector capacitance
Xchoke vcc coll                                 coil l=4n

.ends ribtankdriver
