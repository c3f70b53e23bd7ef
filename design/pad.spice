* ------------------------------------------------------------------------
* pad.spice  bond pad over the substrate
* ------------------------------------------------------------------------

* The kit's bondpad has an empty model, so the pad's capacitance to the
* substrate comes only from the extracted layout (layout/pad.py).
.subckt pad pad sub
Xpad pad bondpad
.ends pad
