======================================
ribtankdriver: the drawn core's wiring
======================================

This document records how the drawn core (layout/core.tcl, with the device
sizes of layout/devices.py) carries its current: its two grounds, the path
of the output cells' current, the DC current density of every path against
the kit's limits, the wiring resistance of each output emitter's return, and
the top bases' bypass loops. ``make layout-doc`` rewrites the tables of
sections 3 and 4, outside CI.

1. Grounds
----------

The core has two ground pins. vss (pin GND) returns the driver, the bias
with the enable clamp, and the supply cell's vccf filter capacitors, and it
is the substrate: every ptap1 and every device's substrate terminal is on
vss. vss_out (pin GND_OUT) returns the output cells' ballasts, their top-base
bypass and snubber capacitors, the vcas bypass and the supply cell's
decoupling array. Magic merges every net that taps the substrate, so vss_out
touches no tap, and no device joins the two grounds.

vss_out runs on a TopMetal1 trunk 14.7 um wide under the four output cells,
and its pin is labelled at the trunk's middle. The vcas bypass capacitor,
below the trunk, rises onto it through TopVia1, and the decoupling array
joins the cells' bypass plates on Metal5. vss has three TopMetal1 trunks,
from the driver, from the bias with the enable clamp, and from the filter
capacitors, and they meet only on the vss pad.

2. The output cells
-------------------

Each output cell carries its current in a straight column. The collector bus
on TopMetal1 (10 um wide) drops through TopVia1 and Metal5 onto a column of
Metal2 to Metal4 plates as wide as the transistor (18.5 um), which reaches
the top collector through via arrays. The top emitter and the bottom
collector are joined by a Metal2 plate of the same width. The bottom
emitter's plate reaches the ballast's head through 222 Via1 cuts, and the
ballast's ground end goes straight down through 444 cuts on each of Via1 to
Via4 and 80 TopVia1 cuts onto the vss_out trunk. Each level change is a via
array as wide as the path.

The ballast is an rsil 18 um wide, so that the Metal1 at its heads meets the
kit's 1 mA/um, and 40.6 um long. Its 16.28 ohm in the schematic, plus the
0.84 to 0.92 ohm that resistance extraction puts between each emitter and
the vss_out pin (section 4), gives each cell the 16.7 ohm of emitter
resistance that the circuit was designed with. The resistors that carry DC
elsewhere are widened in the same way at unchanged resistance: the driver's
emitter resistor (rsil 10 by 33.5 um) and load (rppd 10 by 10.05 um), the
vcas sink's resistor (rsil 4 by 35.2 um), the vcas divider (rppd 6 by
5.78 um and 4 by 4.76 um), and the vccf feed (rsil 14 by 15.45 um).

3. Current density
------------------

Every path that carries DC is listed in layout/current_paths.csv with its
layer, its drawn width or cut count and the branch current that it
carries. The compression testbench saves the output, driver and bias
devices' emitter and collector currents for it, and tools/current_density.py
fails when a path is over its limit. The limits are the kit's
(sg13g2_tech.lef): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1
15 mA/um, 0.4 mA a cut on Via1 to Via4 and 1.4 mA a cut on TopVia1.

.. current-density table begins

.. current-density table ends

4. Emitter wiring resistance
----------------------------

.. emitter-wiring table begins

.. emitter-wiring table ends

With the kit's LEF values for the same path in the first cell, the farthest
from the pin (20 ohm a cut on Via1 to Via4, 4 ohm a TopVia1 cut, and the
LEF's sheet resistances), the wiring beyond the ballast comes to about
0.50 ohm: 0.09 ohm in the 222 Via1 cuts under the emitter plate, 0.18 ohm in
the four levels of 444 cuts under the ballast, 0.05 ohm in the 80 TopVia1
cuts, about 0.06 ohm in the Metal2 emitter plate and the two Metal1 plates at
the ballast's heads, and 0.12 ohm along 84 um of the 14.7 um trunk to the
pin.

5. Bypass loops
---------------

Each top base reaches its bypass capacitor's top plate at the capacitor's
upper left corner: a Metal1 link of 0.9 um from the base strip to a via
stack, the stack to TopMetal1, and a TopMetal1 strap of 7.8 um onto the
plate. The capacitor lies over its own cell, so its bottom plate joins the
via stack at the ballast's ground end, which is the cell's emitter return.
layout/loops.csv lists these segments, with each plate taken over half the
45 um from the strap to the ground stack, and ``make inductance`` estimates
each loop's inductance from it (14 pH, against 17 pH for the previous
drawing).
