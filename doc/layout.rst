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

The following table sets each DC path of the core against the kit's limit at 1.5 times
its current. The currents are the means over the step at -9 dBm of available power, the
step that the compression testbench takes as P1dB (input P1dB -9.46 dBm), of ``signoff
sim signoff/ribtankdriver.toml compression --corner fast_hot --samples 0 -j 1 --out
build/current-density``, read from its raw file by tools/current_density.py. A path
whose current the testbench cannot give is marked so and carries the value of
layout/current_paths.csv. The limits are the kit's DCCURRENTDENSITY AVERAGE: per um of
width on a metal, per cut on a via. Cut counts are those of build/layout/core.gds.

.. list-table::
   :header-rows: 1

   * - path
     - layer
     - width or cuts
     - carries
     - current (mA)
     - 1.5 x (mA)
     - limit (mA)
     - of limit
   * - output cell: emitter fingers to the emitter bar (device's own cuts)
     - Via1
     - 80 cuts
     - emitter current of the busiest output cell
     - 7.22
     - 10.8
     - 32
     - 34 %
   * - output cell: emitter bar into the emitter plate
     - Metal2
     - 18.5 um
     - emitter current of the busiest output cell
     - 7.22
     - 10.8
     - 37
     - 29 %
   * - output cell: emitter plate to the ballast's head
     - Via1
     - 222 cuts
     - emitter current of the busiest output cell
     - 7.22
     - 10.8
     - 88.8
     - 12 %
   * - output cell: ballast heads
     - Metal1
     - 18 um
     - emitter current of the busiest output cell
     - 7.22
     - 10.8
     - 18
     - 60 %
   * - output cell: ballast ground end down to Metal2
     - Via1
     - 444 cuts
     - emitter current of the busiest output cell
     - 7.22
     - 10.8
     - 178
     - 6 %
   * - output cell: ballast ground end down to Metal3
     - Via2
     - 444 cuts
     - emitter current of the busiest output cell
     - 7.22
     - 10.8
     - 178
     - 6 %
   * - output cell: ballast ground end down to Metal4
     - Via3
     - 444 cuts
     - emitter current of the busiest output cell
     - 7.22
     - 10.8
     - 178
     - 6 %
   * - output cell: ballast ground end down to Metal5
     - Via4
     - 444 cuts
     - emitter current of the busiest output cell
     - 7.22
     - 10.8
     - 178
     - 6 %
   * - output cell: ballast ground end onto the vss_out trunk
     - TopVia1
     - 80 cuts
     - emitter current of the busiest output cell
     - 7.22
     - 10.8
     - 112
     - 10 %
   * - vss_out trunk
     - TopMetal1
     - 14.7 um
     - the four cells' emitter current
     - 28.9
     - 43.3
     - 220
     - 20 %
   * - output cell: top emitter fingers to the emitter bar (device's own cuts)
     - Via1
     - 80 cuts
     - top emitter current of the busiest output cell
     - 7.23
     - 10.8
     - 32
     - 34 %
   * - output cell: m plate from the top emitter down to the bottom collector
     - Metal2
     - 18.5 um
     - top emitter current of the busiest output cell
     - 7.23
     - 10.8
     - 37
     - 29 %
   * - output cell: m plate onto the bottom collector plate
     - Via1
     - 266 cuts
     - top emitter current of the busiest output cell
     - 7.23
     - 10.8
     - 106
     - 10 %
   * - output cell: bottom collector strip into its plate
     - Metal1
     - 18.5 um
     - top emitter current of the busiest output cell
     - 7.23
     - 10.8
     - 18.5
     - 59 %
   * - output cell: top collector strip into its plate
     - Metal1
     - 18.5 um
     - collector current of the busiest output cell
     - 7.18
     - 10.8
     - 18.5
     - 58 %
   * - output cell: top collector plate up to Metal2
     - Via1
     - 228 cuts
     - collector current of the busiest output cell
     - 7.18
     - 10.8
     - 91.2
     - 12 %
   * - output cell: collector column Metal2 to Metal3
     - Via2
     - 836 cuts
     - collector current of the busiest output cell
     - 7.18
     - 10.8
     - 334
     - 3 %
   * - output cell: collector column Metal3 to Metal4
     - Via3
     - 836 cuts
     - collector current of the busiest output cell
     - 7.18
     - 10.8
     - 334
     - 3 %
   * - output cell: collector column (Metal2 to Metal4 in parallel; one counted)
     - Metal4
     - 18.5 um
     - collector current of the busiest output cell
     - 7.18
     - 10.8
     - 37
     - 29 %
   * - output cell: collector column onto Metal5
     - Via4
     - 798 cuts
     - collector current of the busiest output cell
     - 7.18
     - 10.8
     - 319
     - 3 %
   * - output cell: collector column onto the collector bus
     - TopVia1
     - 210 cuts
     - collector current of the busiest output cell
     - 7.18
     - 10.8
     - 294
     - 4 %
   * - collector bus
     - TopMetal1
     - 10 um
     - the four cells' collector current
     - 28.7
     - 43.1
     - 150
     - 29 %
   * - output cell: top base resistor heads
     - Metal1
     - 2 um
     - base current of the busiest top device
     - 0.055
     - 0.0825
     - 2
     - 4 %
   * - output cell: top base resistor down to the vcas bus
     - Via1
     - 16 cuts
     - base current of the busiest top device
     - 0.055
     - 0.0825
     - 6.4
     - 1 %
   * - output cell: vcas bus
     - Metal4
     - 2 um
     - the four top bases' current from vcas
     - 0.22
     - 0.33
     - 4
     - 8 %
   * - vcas from the bias up to the cells
     - Metal4
     - 1.5 um
     - the four top bases' current from vcas
     - 0.22
     - 0.33
     - 3
     - 11 %
   * - bias: vcas plate up to Metal4
     - Via1
     - 40 cuts
     - the four top bases' current from vcas
     - 0.22
     - 0.33
     - 16
     - 2 %
   * - output cell: vb plate to the vb bus
     - Via1
     - 24 cuts
     - the four bottom bases' current
     - 0.0287
     - 0.043
     - 9.6
     - 0 %
   * - vb bus
     - Metal3
     - 2 um
     - the four bottom bases' current
     - 0.0287
     - 0.043
     - 4
     - 1 %
   * - vb_out from the bias up to the vb bus
     - Metal4
     - 0.96 um
     - the four bottom bases' current
     - 0.0287
     - 0.043
     - 1.92
     - 2 %
   * - vb_out from the bias up to the vb bus
     - Metal2
     - 0.96 um
     - the four bottom bases' current
     - 0.0287
     - 0.043
     - 1.92
     - 2 %
   * - vb_out from Metal4 to Metal2 and onto the vb bus
     - Via2
     - 10 cuts
     - the four bottom bases' current
     - 0.0287
     - 0.043
     - 4
     - 1 %
   * - bias: vb_out up to Metal4
     - Via1
     - 6 cuts
     - the four bottom bases' current
     - 0.0287
     - 0.043
     - 2.4
     - 2 %
   * - bias: vb_out base feed resistor heads
     - Metal1
     - 1 um
     - the four bottom bases' current
     - 0.0287
     - 0.043
     - 1
     - 4 %
   * - driver: emitter fingers to the emitter bar (device's own cuts)
     - Via1
     - 64 cuts
     - driver's emitter current
     - 5.07
     - 7.61
     - 25.6
     - 30 %
   * - driver: emitter bar into the emitter plate
     - Metal2
     - 14.8 um
     - driver's emitter current
     - 5.07
     - 7.61
     - 29.6
     - 26 %
   * - driver: emitter plate to its resistor's head
     - Via1
     - 105 cuts
     - driver's emitter current
     - 5.07
     - 7.61
     - 42
     - 18 %
   * - driver: emitter resistor heads
     - Metal1
     - 10 um
     - driver's emitter current
     - 5.07
     - 7.61
     - 10
     - 76 %
   * - driver: emitter resistor ground end down to Metal5
     - Via1
     - 210 cuts
     - driver's emitter current
     - 5.07
     - 7.61
     - 84
     - 9 %
   * - driver: emitter resistor ground end down to Metal5 (Via2 to Via4 alike)
     - Via4
     - 210 cuts
     - driver's emitter current
     - 5.07
     - 7.61
     - 84
     - 9 %
   * - driver: ground bar into the base-shunt capacitor's bottom plate
     - Metal5
     - 5 um
     - driver's emitter current
     - 5.07
     - 7.61
     - 10
     - 76 %
   * - driver: vss trunk onto TopMetal1
     - TopVia1
     - 32 cuts
     - driver's emitter current
     - 5.07
     - 7.61
     - 44.8
     - 17 %
   * - driver: vss trunk
     - TopMetal1
     - 8 um
     - driver's emitter current
     - 5.07
     - 7.61
     - 120
     - 6 %
   * - driver: collector strip into the int plate
     - Metal1
     - 14.8 um
     - driver's collector current
     - 5.07
     - 7.6
     - 14.8
     - 51 %
   * - driver: load resistor heads
     - Metal1
     - 10 um
     - driver's collector current
     - 5.07
     - 7.6
     - 10
     - 76 %
   * - driver: load resistor up to vccf on Metal4 (Via1 to Via3 alike)
     - Via1
     - 147 cuts
     - driver's collector current
     - 5.07
     - 7.6
     - 58.8
     - 13 %
   * - driver: base feed resistor heads
     - Metal1
     - 1 um
     - driver's base current
     - 0.00559
     - 0.00839
     - 1
     - 1 %
   * - driver: vb_drv route
     - Metal4
     - 1 um
     - driver's base current
     - 0.00559
     - 0.00839
     - 2
     - 0 %
   * - VCC bus at the vccf resistor
     - Metal3
     - 10 um
     - VCC pin current (driver and bias)
     - 7.54
     - 11.3
     - 20
     - 57 %
   * - supply: vccf resistor heads
     - Metal1
     - 14 um
     - VCC pin current (driver and bias)
     - 7.54
     - 11.3
     - 14
     - 81 %
   * - supply: vccf resistor's vcc end up to Metal3 (Via1 and Via2 alike)
     - Via1
     - 232 cuts
     - VCC pin current (driver and bias)
     - 7.54
     - 11.3
     - 92.8
     - 12 %
   * - supply: vccf resistor's vccf end up to Metal4 (Via1 to Via3 alike)
     - Via1
     - 203 cuts
     - VCC pin current (driver and bias)
     - 7.54
     - 11.3
     - 81.2
     - 14 %
   * - vccf from the supply to the driver
     - Metal4
     - 8 um
     - VCC pin current (driver and bias)
     - 7.54
     - 11.3
     - 16
     - 71 %
   * - vccf from the driver on to the bias
     - Metal4
     - 3 um
     - vccf current into the bias
     - 2.47
     - 3.71
     - 6
     - 62 %
   * - bias: vccf down from Metal4 (Via1 to Via3 alike)
     - Via1
     - 84 cuts
     - vccf current into the bias
     - 2.47
     - 3.71
     - 33.6
     - 11 %
   * - bias: vccf plate under the vcas divider
     - Metal1
     - 6 um
     - vcas divider's top resistor current
     - 2.34
     - 3.51
     - 6
     - 58 %
   * - bias: vcas divider's top resistor heads
     - Metal1
     - 6 um
     - vcas divider's top resistor current
     - 2.34
     - 3.51
     - 6
     - 58 %
   * - bias: vcas plate between the divider's resistors
     - Metal1
     - 4.61 um
     - vcas sink's collector current
     - 2.12
     - 3.18
     - 4.61
     - 69 %
   * - bias: vcas divider's bottom resistor heads
     - Metal1
     - 4 um
     - vcas sink's collector current
     - 2.12
     - 3.18
     - 4
     - 79 %
   * - bias: sink's collector strap
     - Metal1
     - 3.85 um
     - vcas sink's collector current
     - 2.12
     - 3.18
     - 3.85
     - 83 %
   * - bias: sink's emitter fingers (device's own cuts)
     - Via1
     - 32 cuts
     - vcas sink's emitter current
     - 2.12
     - 3.18
     - 12.8
     - 25 %
   * - bias: sink's emitter plate
     - Metal2
     - 3.27 um
     - vcas sink's emitter current
     - 2.12
     - 3.18
     - 6.54
     - 49 %
   * - bias: sink's emitter plate to its resistor
     - Via1
     - 27 cuts
     - vcas sink's emitter current
     - 2.12
     - 3.18
     - 10.8
     - 29 %
   * - bias: sink resistor heads
     - Metal1
     - 4 um
     - vcas sink's emitter current
     - 2.12
     - 3.18
     - 4
     - 80 %
   * - bias: sink resistor ground end down to Metal5 (Via1 to Via4 alike)
     - Via1
     - 40 cuts
     - vcas sink's emitter current
     - 2.12
     - 3.18
     - 16
     - 20 %
   * - bias: sink resistor ground end onto the vss trunk
     - TopVia1
     - 6 cuts
     - vcas sink's emitter current
     - 2.12
     - 3.18
     - 8.4
     - 38 %
   * - bias: vss trunk
     - TopMetal1
     - 6 um
     - bias return into vss
     - 2.47
     - 3.71
     - 90
     - 4 %
   * - bias: other returns on Metal3
     - Metal3
     - 1.03 um
     - bias returns other than the sink's
     - 0.351
     - 0.526
     - 2.06
     - 26 %
   * - bias: vccf strip to the helper's resistor
     - Metal1
     - 1.37 um
     - beta helper's collector current
     - 0.15
     - 0.224
     - 1.37
     - 16 %
   * - bias: helper's resistor heads
     - Metal1
     - 1 um
     - beta helper's collector current
     - 0.15
     - 0.224
     - 1
     - 22 %
   * - bias: helper's collector line
     - Metal2
     - 0.8 um
     - beta helper's collector current
     - 0.15
     - 0.224
     - 1.6
     - 14 %
   * - bias: helper's emitter line to the switch
     - Metal1
     - 0.8 um
     - beta helper's emitter current
     - 0.15
     - 0.224
     - 0.8
     - 28 %
   * - bias: helper's emitter line down to Metal1
     - Via1
     - 4 cuts
     - beta helper's emitter current
     - 0.15
     - 0.224
     - 1.6
     - 14 %
   * - bias: helper's collector up to Metal2
     - Via1
     - 8 cuts
     - beta helper's collector current
     - 0.15
     - 0.224
     - 3.2
     - 7 %
   * - bias: helper's collector line down to its resistor
     - Via1
     - 4 cuts
     - beta helper's collector current
     - 0.15
     - 0.224
     - 1.6
     - 14 %
   * - bias: switch's ten drain fingers
     - Metal1
     - 1.6 um
     - beta helper's emitter current
     - 0.15
     - 0.224
     - 1.6
     - 14 %
   * - bias: bias line
     - Metal1
     - 0.8 um
     - beta helper's emitter current
     - 0.15
     - 0.224
     - 0.8
     - 28 %
   * - bias: reference resistor heads
     - Metal1
     - 1 um
     - reference device's emitter current
     - 0.198
     - 0.298
     - 1
     - 30 %
   * - bias: reference emitter and collector lines
     - Metal2
     - 0.8 um
     - reference device's emitter current
     - 0.198
     - 0.298
     - 1.6
     - 19 %
   * - bias: reference emitter line down to its resistor
     - Via1
     - 4 cuts
     - reference device's emitter current
     - 0.198
     - 0.298
     - 1.6
     - 19 %
   * - bias: reference collector up to Metal2
     - Via1
     - 8 cuts
     - reference device's emitter current
     - 0.198
     - 0.298
     - 3.2
     - 9 %
   * - bias: bias line to the pull-down (Via1 and Via2 alike)
     - Via1
     - 2 cuts
     - bias returns other than the sink's
     - 0.351
     - 0.526
     - 0.8
     - 66 %
   * - IREF line
     - Metal2
     - 0.8 um
     - IREF pin current
     - 0.198
     - 0.298
     - 1.6
     - 19 %
   * - IREF line's smallest via
     - Via1
     - 4 cuts
     - IREF pin current
     - 0.198
     - 0.298
     - 1.6
     - 19 %
   * - vss pad
     - TopMetal1
     - 10 um
     - vss pin current
     - 7.54
     - 11.3
     - 150
     - 8 %
   * - enable clamp: EN resistor heads
     - Metal1
     - 1 um
     - from the CSV: the testbench cannot give it
     - 0.001
     - 0.0015
     - 1
     - 0 %

All 86 paths are within their limits.

.. current-density table ends

4. Emitter wiring resistance
----------------------------

.. emitter-wiring table begins

The following table gives, for each output cell, the resistance of the wiring that
resistance extraction finds between the bottom device's emitter and the vss_out pin, on
either side of the ballast, read by tools/emitter_wiring.py from
``build/extracted/core.spice`` (``signoff extract rc/core_rc.toml core``). It includes
the ballast's two contact heads, which the extracted device leaves out; the next column
gives their resistance in the kit's model, and the last the wiring beyond the ballast
itself, which is to stay within 1 ohm.

.. list-table::
   :header-rows: 1

   * - cell
     - emitter to ballast (ohm)
     - ballast to vss_out pin (ohm)
     - extracted (ohm)
     - ballast heads (ohm)
     - beyond the ballast (ohm)
   * - 1
     - 0.384
     - 0.536
     - 0.920
     - 0.500
     - 0.420
   * - 2
     - 0.384
     - 0.475
     - 0.859
     - 0.500
     - 0.359
   * - 3
     - 0.384
     - 0.454
     - 0.838
     - 0.500
     - 0.338
   * - 4
     - 0.384
     - 0.516
     - 0.900
     - 0.500
     - 0.400

The most is 0.42 ohm.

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
45 um from the strap to the ground stack. The estimate of
tools/inductance_run.py, which ``make inductance`` uses, gives 14 pH a loop
(0.028 nH doubled) against 17 pH for the previous drawing; doc/inductance.rst
still records the previous drawing's loops, because ``make inductance`` was
not run again.
