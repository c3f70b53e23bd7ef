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

The core has two ground pins. vss_out (pin GND_OUT) is the substrate: every
ptap1 and every device's substrate terminal is on it. It returns the output
cells' ballasts, their top-base bypass and snubber capacitors, the vcas
bypass and the supply cell's vccf filter capacitors. vss (pin GND) returns
the driver and the bias with the enable clamp. Magic merges every net that
taps the substrate, so vss touches no tap, and no device joins the two
grounds.

vss_out is one Metal5 plane. The bottom plates of the four output cells'
bypass capacitors, joined between the cells, carry the cells' current to the
pin at the plane's middle. The vcas bypass capacitor hangs below the plane
under the third and fourth cells, its bottom plate part of it. The four
filter capacitors stand in a row under the bias, their bottom plates joined
into one plate, which a 3 um Metal5 strap ties to the vcas bypass. Each
output cell's substrate tie rises into the plane above it, and the supply's
tie into the first filter capacitor's bottom plate. The ties of the driver,
the bias and the enable clamp drop on 1.5 um Metal5 straps into the filter
row, passing under the vss trunk.

Every square um of vss metal over the substrate is now capacitance between
the two grounds, so vss runs on TopMetal1 wherever it is wide. The driver's
two base-shunt capacitors (C1, C2), its e2 bypass capacitor (C3) and the
bias line capacitor have vss on the top plate (TopMetal1) and the signal on
the bottom plate (Metal5), which faces the substrate. The driver's DC
resistor rises at its ground end to a TopMetal1 bar into the base-shunt
capacitors' top plates, which are joined on TopMetal1 to each other and to
the e2 bypass capacitor's, and the plates reach the vss pad on TopMetal1.
The bias with the enable clamp has its own TopMetal1 trunk to the pad, and
the two meet only on the pad.

``signoff extract signoff/ribtankdriver.toml core`` finds 69.4 fF between
vss and vss_out on the final drawing, with the supply clamp and the enable
switch's own substrate tie strap, against 68.7 fF before them and 250 fF
when the substrate was vss. The following table gives each part's share on
the drawing before the clamp, measured by extracting the core drawn
without the link that joins that part to vss. The driver's capacitors are
the driver's share less that of its DC return, and the pad with the trunk
is what remains with the driver, the bias and the enable clamp all cut off.

.. list-table::
   :header-rows: 1

   * - part
     - vss metal
     - vss to vss_out (fF)
   * - driver: the three capacitors' top plates, their joins and the link to the pad
     - TopMetal1
     - 19.4
   * - driver: DC resistor's ground end and TopMetal1 bar, input clamp's emitter and base
     - Metal1 to TopMetal1
     - 16.0
   * - bias: returns on Metal3, sink resistor's ground stack, bias line capacitor's top plate
     - Metal1 to TopMetal1
     - 15.8
   * - enable clamp
     - Metal1, Metal2
     - 3.4
   * - vss pad and trunk
     - TopMetal1
     - 14.1
   * - core
     -
     - 68.7

The three tie straps under the trunk account for 2.2 fF of the total (the
core drawn without them). The vss_out plates, 28,700 um2 of Metal5 over the
substrate, add nothing now.

The kit's models of the four resistors with one end on vss (the driver's DC
resistor, the bias's sink and reference resistors and its pull-down) add
25.9 fF from that end to the substrate, found by an AC run of each resistor
alone at 1 GHz with the typical resistor models.

Turning the input side's capacitors moves their coupling rather than
removing it. Their bottom plates now face the substrate on signal nodes,
and the capacitors themselves hold those nodes at vss at RF: vb_drv
(83 fF to vss_out, behind 12.3 pF to vss), the driver's e2 (58 fF, behind
8.4 pF) and the bias line (28 fF, behind 2.4 pF). Above a few GHz the core
therefore couples the grounds through about 264 fF, and the three GND pads
(15.8 fF each, README section 2) add 47.5 fF. The following table gives the
shares as they act in the package near 10 GHz.

.. list-table::
   :header-rows: 1

   * - path between vss and vss_out
     - fF
   * - vss metal over the substrate (table above)
     - 68.7
   * - resistor models, one end on vss
     - 25.9
   * - vb_drv plates (base shunt)
     - 83.4
   * - e2 plate (emitter bypass)
     - 58.3
   * - bias line plate
     - 28.0
   * - three GND pads
     - 47.5
   * - total
     - 312

The package rows hold with this coupling because the output snubber
(section 2) damps the resonance that it forms with the two wire groups near
14 GHz. With the extracted core in the package at fast_cold, the worst
corner, K from 0.1 to 10 GHz is 1.22 and the largest |S22| above 5 GHz is
0.94, against 0.96 and 1.14 without the snubber (doc/attempts/k_package_board.rst).

The bias-line clamp and its inverter, drawn beside the enable switch, add no
vss metal: both nMOS return to the switch's substrate tie (vss_out). The
clamp's drain and gate load the bias line toward vss_out, and with them K in
the package at fast_cold is 1.187 against 1.201 before, in
``signoff sim signoff/ribtankdriver.toml sparams_package --corner
fast_cold`` on the extracted core. With their sources on vss the first
drawing gave 1.164 (doc/failures.rst, case 32).

2. The output cells
-------------------

Each output cell carries its current in a straight column. The collector bus
on TopMetal1 (10 um wide) drops through TopVia1 and Metal5 onto a column of
Metal2 to Metal4 plates as wide as the transistor (18.5 um), which reaches
the top collector through via arrays. The top emitter and the bottom
collector are joined by a Metal2 plate of the same width. The bottom
emitter's plate reaches the ballast's head through 150 Via1 cuts. The
ballast lies under its cell's bypass capacitor, and its ground end rises
through 300 cuts on each of Via1 to Via4 into the capacitor's bottom plate,
which is the vss_out plane. Each level change is a via array as wide as the
path.

The ballast is an rsil 12 um wide and 26.6 um long. The Metal1 at its heads
carries 1.5 times the busiest cell's current at P1dB at fast_hot at 91 % of
the kit's 1 mA/um (section 3). Its body (15.55 ohm of the 16.3 ohm in the
schematic, which counts its heads) and the 1.13 to 1.28 ohm that resistance
extraction puts between each emitter and the vss_out pin, heads included
(section 4), give each cell 16.7 to 16.8 ohm of emitter
resistance, the 16.7 ohm that the circuit was designed with. The other
resistors that carry DC are as wide as their current needs: the driver's
degeneration resistor (rppd 20 by 0.8 um), DC emitter resistor (rsil 10 by
18.7 um) and load (rppd 10 by 10.05 um), the vcas sink's resistor (rsil 4 by
35.2 um), the vcas divider (rppd 6 by 5.78 um and 4 by 4.76 um), and the
vccf feed (rsil 14 by 15.45 um).

The shunt feedback sits at the left end of the row, where the collector bus
ends. Its 2 pF capacitor to vb stands on the input coupling capacitor and
shares that capacitor's bottom plate (vb_out), which the vb bus reaches
through a via stack. Its top plate reaches out on TopMetal1 to a Metal5
island of fb, which is the bottom plate of the small capacitor across the
resistor. That capacitor's top plate lies on the end of the collector bus,
and the rppd (1 by 5.5 um) stands beside it, one end stacked onto the bus
and the other onto the island, so fb reaches no more than 12 um beyond the
capacitor's plate.

The output snubber hangs below the fourth cell, beside the DC block. Its
capacitor (18.2 um, 0.5 pF) has its bottom plate joined to the vss_out plane
above it by a Metal5 strap, and its resistor (rsil 4 by 13 um, 25 ohm)
stands between the capacitor and the DC block. The resistor's lower head
rises to a TopMetal1 strap onto the capacitor's top plate, and its upper
head rises on Metal5 into the DC block's bottom plate, which is out. The
snubber carries RF only.

In the driver, the emitter plate reaches the degeneration resistor's head
through 205 Via1 cuts. One Metal1 plate joins the resistor's other head to
the head of the DC resistor below it, and that is e2. The DC resistor's
ground end rises through 231 cuts on each of Via1 to Via4 and 50 TopVia1
cuts to the TopMetal1 bar into the base-shunt capacitors' top plates
(section 1). e2 rises to TopMetal1 beside the resistors, runs below the int
strap and over the amplifier transistor, and drops to the bottom plate of
its bypass capacitor, which stands above the two base-shunt capacitors.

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
its current. The currents are the means over the step at -6 dBm of available power, the
step that the compression testbench takes as P1dB (input P1dB -5.66 dBm), of ``signoff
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
     - 7.3
     - 11
     - 32
     - 34 %
   * - output cell: emitter bar into the emitter plate
     - Metal2
     - 18.5 um
     - emitter current of the busiest output cell
     - 7.3
     - 11
     - 37
     - 30 %
   * - output cell: emitter plate to the ballast's head
     - Via1
     - 150 cuts
     - emitter current of the busiest output cell
     - 7.3
     - 11
     - 60
     - 18 %
   * - output cell: ballast heads
     - Metal1
     - 12 um
     - emitter current of the busiest output cell
     - 7.3
     - 11
     - 12
     - 91 %
   * - output cell: ballast ground end up to Metal2
     - Via1
     - 300 cuts
     - emitter current of the busiest output cell
     - 7.3
     - 11
     - 120
     - 9 %
   * - output cell: ballast ground end up to Metal3
     - Via2
     - 300 cuts
     - emitter current of the busiest output cell
     - 7.3
     - 11
     - 120
     - 9 %
   * - output cell: ballast ground end up to Metal4
     - Via3
     - 300 cuts
     - emitter current of the busiest output cell
     - 7.3
     - 11
     - 120
     - 9 %
   * - output cell: ballast ground end up into the vss_out plane
     - Via4
     - 300 cuts
     - emitter current of the busiest output cell
     - 7.3
     - 11
     - 120
     - 9 %
   * - vss_out plane (the bypass capacitors' bottom plates joined)
     - Metal5
     - 46.2 um
     - the four cells' emitter current
     - 29.2
     - 43.8
     - 92.4
     - 47 %
   * - output cell: top emitter fingers to the emitter bar (device's own cuts)
     - Via1
     - 80 cuts
     - top emitter current of the busiest output cell
     - 7.3
     - 11
     - 32
     - 34 %
   * - output cell: m plate from the top emitter down to the bottom collector
     - Metal2
     - 18.5 um
     - top emitter current of the busiest output cell
     - 7.3
     - 11
     - 37
     - 30 %
   * - output cell: m plate onto the bottom collector plate
     - Via1
     - 266 cuts
     - top emitter current of the busiest output cell
     - 7.3
     - 11
     - 106
     - 10 %
   * - output cell: bottom collector strip into its plate
     - Metal1
     - 18.5 um
     - top emitter current of the busiest output cell
     - 7.3
     - 11
     - 18.5
     - 59 %
   * - output cell: top collector strip into its plate
     - Metal1
     - 18.5 um
     - collector current of the busiest output cell
     - 7.25
     - 10.9
     - 18.5
     - 59 %
   * - output cell: top collector plate up to Metal2
     - Via1
     - 228 cuts
     - collector current of the busiest output cell
     - 7.25
     - 10.9
     - 91.2
     - 12 %
   * - output cell: collector column Metal2 to Metal3
     - Via2
     - 836 cuts
     - collector current of the busiest output cell
     - 7.25
     - 10.9
     - 334
     - 3 %
   * - output cell: collector column Metal3 to Metal4
     - Via3
     - 836 cuts
     - collector current of the busiest output cell
     - 7.25
     - 10.9
     - 334
     - 3 %
   * - output cell: collector column (Metal2 to Metal4 in parallel; one counted)
     - Metal4
     - 18.5 um
     - collector current of the busiest output cell
     - 7.25
     - 10.9
     - 37
     - 29 %
   * - output cell: collector column onto Metal5
     - Via4
     - 798 cuts
     - collector current of the busiest output cell
     - 7.25
     - 10.9
     - 319
     - 3 %
   * - output cell: collector column onto the collector bus
     - TopVia1
     - 210 cuts
     - collector current of the busiest output cell
     - 7.25
     - 10.9
     - 294
     - 4 %
   * - collector bus
     - TopMetal1
     - 10 um
     - the four cells' collector current
     - 29
     - 43.5
     - 150
     - 29 %
   * - output cell: top base resistor heads
     - Metal1
     - 2 um
     - base current of the busiest top device
     - 0.0494
     - 0.0741
     - 2
     - 4 %
   * - output cell: top base resistor down to the vcas bus
     - Via1
     - 16 cuts
     - base current of the busiest top device
     - 0.0494
     - 0.0741
     - 6.4
     - 1 %
   * - output cell: vcas bus
     - Metal4
     - 2 um
     - the four top bases' current from vcas
     - 0.197
     - 0.296
     - 4
     - 7 %
   * - vcas from the bias up to the cells
     - Metal4
     - 1.5 um
     - the four top bases' current from vcas
     - 0.197
     - 0.296
     - 3
     - 10 %
   * - bias: vcas plate up to Metal4
     - Via1
     - 40 cuts
     - the four top bases' current from vcas
     - 0.197
     - 0.296
     - 16
     - 2 %
   * - output cell: vb plate to the vb bus
     - Via1
     - 24 cuts
     - the four bottom bases' current
     - 0.0135
     - 0.0202
     - 9.6
     - 0 %
   * - vb bus
     - Metal3
     - 2 um
     - the four bottom bases' current
     - 0.0135
     - 0.0202
     - 4
     - 1 %
   * - vb_out from the bias up to the vb bus
     - Metal4
     - 0.96 um
     - the four bottom bases' current
     - 0.0135
     - 0.0202
     - 1.92
     - 1 %
   * - vb_out from the bias up to the vb bus
     - Metal2
     - 0.96 um
     - the four bottom bases' current
     - 0.0135
     - 0.0202
     - 1.92
     - 1 %
   * - vb_out from Metal4 to Metal2 and onto the vb bus
     - Via2
     - 10 cuts
     - the four bottom bases' current
     - 0.0135
     - 0.0202
     - 4
     - 1 %
   * - bias: vb_out up to Metal4
     - Via1
     - 6 cuts
     - the four bottom bases' current
     - 0.0135
     - 0.0202
     - 2.4
     - 1 %
   * - bias: vb_out base feed resistor heads
     - Metal1
     - 1 um
     - the four bottom bases' current
     - 0.0135
     - 0.0202
     - 1
     - 2 %
   * - driver: emitter fingers to the emitter bar (device's own cuts)
     - Via1
     - 64 cuts
     - driver's emitter current
     - 4.94
     - 7.41
     - 25.6
     - 29 %
   * - driver: emitter bar into the emitter plate
     - Metal2
     - 14.8 um
     - driver's emitter current
     - 4.94
     - 7.41
     - 29.6
     - 25 %
   * - driver: emitter plate to the degeneration resistor's head
     - Via1
     - 205 cuts
     - driver's emitter current
     - 4.94
     - 7.41
     - 82
     - 9 %
   * - driver: degeneration resistor heads
     - Metal1
     - 20 um
     - driver's emitter current
     - 4.94
     - 7.41
     - 20
     - 37 %
   * - driver: e2 plate from the degeneration resistor into the DC resistor
     - Metal1
     - 10 um
     - driver's emitter current
     - 4.94
     - 7.41
     - 10
     - 74 %
   * - driver: DC resistor heads
     - Metal1
     - 10 um
     - driver's emitter current
     - 4.94
     - 7.41
     - 10
     - 74 %
   * - driver: DC resistor ground end up to Metal2
     - Via1
     - 231 cuts
     - driver's emitter current
     - 4.94
     - 7.41
     - 92.4
     - 8 %
   * - driver: DC resistor ground end up to Metal5 (Via2 to Via4 alike)
     - Via4
     - 231 cuts
     - driver's emitter current
     - 4.94
     - 7.41
     - 92.4
     - 8 %
   * - driver: DC resistor ground end onto TopMetal1
     - TopVia1
     - 50 cuts
     - driver's emitter current
     - 4.94
     - 7.41
     - 70
     - 11 %
   * - driver: ground bar into the base-shunt capacitor's top plate
     - TopMetal1
     - 5 um
     - driver's emitter current
     - 4.94
     - 7.41
     - 75
     - 10 %
   * - driver: join between the base-shunt capacitors' top plates
     - TopMetal1
     - 10 um
     - driver's emitter current
     - 4.94
     - 7.41
     - 150
     - 5 %
   * - driver: top plates out to the vss pad
     - TopMetal1
     - 9 um
     - driver's emitter current
     - 4.94
     - 7.41
     - 135
     - 5 %
   * - driver: collector strip into the int plate
     - Metal1
     - 14.8 um
     - driver's collector current
     - 4.94
     - 7.41
     - 14.8
     - 50 %
   * - driver: load resistor heads
     - Metal1
     - 10 um
     - driver's collector current
     - 4.94
     - 7.41
     - 10
     - 74 %
   * - driver: load resistor up to vccf on Metal4 (Via1 to Via3 alike)
     - Via1
     - 147 cuts
     - driver's collector current
     - 4.94
     - 7.41
     - 58.8
     - 13 %
   * - driver: base feed resistor heads
     - Metal1
     - 1 um
     - driver's base current
     - 0.0051
     - 0.00765
     - 1
     - 1 %
   * - driver: vb_drv route
     - Metal4
     - 1 um
     - driver's base current
     - 0.0051
     - 0.00765
     - 2
     - 0 %
   * - VCC bus at the vccf resistor
     - Metal3
     - 14 um
     - VCC pin current (driver and bias)
     - 7.38
     - 11.1
     - 28
     - 40 %
   * - supply: vccf resistor heads
     - Metal1
     - 14 um
     - VCC pin current (driver and bias)
     - 7.38
     - 11.1
     - 14
     - 79 %
   * - supply: vccf resistor's vcc end up to Metal3 (Via1 and Via2 alike)
     - Via1
     - 319 cuts
     - VCC pin current (driver and bias)
     - 7.38
     - 11.1
     - 128
     - 9 %
   * - supply: vccf resistor's vccf end up to Metal4 (Via1 to Via3 alike)
     - Via1
     - 406 cuts
     - VCC pin current (driver and bias)
     - 7.38
     - 11.1
     - 162
     - 7 %
   * - vccf from the feed resistor to the driver's load
     - Metal4
     - 14.5 um
     - VCC pin current (driver and bias)
     - 7.38
     - 11.1
     - 29
     - 38 %
   * - vccf from the driver on to the bias
     - Metal4
     - 3 um
     - vccf current into the bias
     - 2.45
     - 3.67
     - 6
     - 61 %
   * - bias: vccf down from Metal4 (Via1 to Via3 alike)
     - Via1
     - 84 cuts
     - vccf current into the bias
     - 2.45
     - 3.67
     - 33.6
     - 11 %
   * - bias: vccf plate under the vcas divider
     - Metal1
     - 6 um
     - vcas divider's top resistor current
     - 2.32
     - 3.47
     - 6
     - 58 %
   * - bias: vcas divider's top resistor heads
     - Metal1
     - 6 um
     - vcas divider's top resistor current
     - 2.32
     - 3.47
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
     - 7.5 um
     - bias return into vss
     - 2.46
     - 3.68
     - 112
     - 3 %
   * - bias: other returns on Metal3
     - Metal3
     - 1.03 um
     - bias returns other than the sink's
     - 0.334
     - 0.501
     - 2.06
     - 24 %
   * - bias: vccf strip to the helper's resistor
     - Metal1
     - 1.37 um
     - beta helper's collector current
     - 0.15
     - 0.225
     - 1.37
     - 16 %
   * - bias: helper's resistor heads
     - Metal1
     - 1 um
     - beta helper's collector current
     - 0.15
     - 0.225
     - 1
     - 22 %
   * - bias: helper's collector line
     - Metal2
     - 0.8 um
     - beta helper's collector current
     - 0.15
     - 0.225
     - 1.6
     - 14 %
   * - bias: helper's emitter line to the switch
     - Metal1
     - 0.8 um
     - beta helper's emitter current
     - 0.15
     - 0.225
     - 0.8
     - 28 %
   * - bias: helper's emitter line down to Metal1
     - Via1
     - 4 cuts
     - beta helper's emitter current
     - 0.15
     - 0.225
     - 1.6
     - 14 %
   * - bias: helper's collector up to Metal2
     - Via1
     - 8 cuts
     - beta helper's collector current
     - 0.15
     - 0.225
     - 3.2
     - 7 %
   * - bias: helper's collector line down to its resistor
     - Via1
     - 4 cuts
     - beta helper's collector current
     - 0.15
     - 0.225
     - 1.6
     - 14 %
   * - bias: helper's emitter line up to Metal2
     - Via1
     - 12 cuts
     - beta helper's emitter current
     - 0.15
     - 0.225
     - 4.8
     - 5 %
   * - bias: helper's emitter line up to Metal3
     - Via2
     - 12 cuts
     - beta helper's emitter current
     - 0.15
     - 0.225
     - 4.8
     - 5 %
   * - bias: helper's emitter on Metal3 to the switch
     - Metal3
     - 0.8 um
     - beta helper's emitter current
     - 0.15
     - 0.225
     - 1.6
     - 14 %
   * - bias: switch's drain bus from Metal3 to Metal2
     - Via2
     - 8 cuts
     - beta helper's emitter current
     - 0.15
     - 0.225
     - 3.2
     - 7 %
   * - bias: switch's drain bus from Metal2 to Metal1
     - Via1
     - 8 cuts
     - beta helper's emitter current
     - 0.15
     - 0.225
     - 3.2
     - 7 %
   * - bias: switch's drain bus
     - Metal1
     - 0.8 um
     - beta helper's emitter current
     - 0.15
     - 0.225
     - 0.8
     - 28 %
   * - bias: switch's two drain strips
     - Metal1
     - 0.32 um
     - beta helper's emitter current
     - 0.15
     - 0.225
     - 0.32
     - 70 %
   * - bias: bias line
     - Metal1
     - 0.8 um
     - beta helper's emitter current
     - 0.15
     - 0.225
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
     - 0.334
     - 0.501
     - 0.8
     - 63 %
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
     - 7.4
     - 11.1
     - 150
     - 7 %
   * - enable clamp: EN resistor heads
     - Metal1
     - 1 um
     - from the CSV: the testbench cannot give it
     - 0.001
     - 0.0015
     - 1
     - 0 %

All 94 paths are within their limits.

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
     - 0.536
     - 0.739
     - 1.275
     - 0.750
     - 0.525
   * - 2
     - 0.536
     - 0.632
     - 1.168
     - 0.750
     - 0.418
   * - 3
     - 0.536
     - 0.598
     - 1.134
     - 0.750
     - 0.384
   * - 4
     - 0.536
     - 0.705
     - 1.241
     - 0.750
     - 0.491

The most is 0.53 ohm.

.. emitter-wiring table ends

With the kit's LEF values for the same path in the first cell, the farthest
from the pin (20 ohm a cut on Via1 to Via4 and the LEF's sheet resistances),
the wiring beyond the ballast comes to about 0.66 ohm: 0.13 ohm in the 150
Via1 cuts under the emitter plate, 0.27 ohm in the four levels of 300 cuts
at the ballast's ground end, about 0.07 ohm in the Metal2 emitter plate and
the two Metal1 plates at the ballast's heads, and 0.19 ohm along 84 um of
the 46.2 um wide Metal5 plane to the pin.

5. Bypass loops
---------------

Each top base reaches its bypass capacitor's top plate at the capacitor's
upper left corner: a Metal1 link of 0.9 um from the base strip to a via
stack, the stack to TopMetal1, and a TopMetal1 strap of 7.8 um onto the
plate. The capacitor lies over its own ballast, so its bottom plate meets
the via stack that rises from the ballast's ground end, which is the cell's
emitter return. layout/loops.csv lists these segments, with each plate taken
over half the 30 um from the strap to the ground stack. The estimate of
tools/inductance_run.py, which ``make inductance`` uses, gives 9.7 pH a loop
(0.019 nH doubled) against 14 pH for the previous drawing; doc/inductance.rst
still records an earlier drawing's loops, because ``make inductance`` was not
run again.

6. Supply clamp
---------------

The supply clamp is drawn as its own block in the core's lower right corner,
beside the filter row, from layout/core.tcl. Its timer capacitor (75 um
square) sits next to the filter row, and a Metal5 plate of the same size
under it is the block's vss_out, joined to the filter row's bottom plate by a
6.5 um Metal5 bridge over 52 um. The six CB diodes stand in a column beside
the capacitor, the inverter and the folded timer resistor above it, and the
main device upright at the block's right edge.

The main device is eight fingers of 200 um (1600 um), each finger one
extracted device. A single substrate tie runs along its left side under the
source spine, so every finger lies within 9 um of it, inside the 20 um of the
latch-up rule LU.b, and no tie is needed at the fingers' ends. Every source
and drain strip is widened to the whole 0.38 um gap between its gates and
carries Via1 and Metal2 over its whole length. Metal3 bars, 2.6 um tall at a
pitch of 3.2 um, cross the strips and alternate between source and drain, so
no strip carries the discharge further than about 1.6 um. The source bars
end in a spine of Metal3 to TopMetal1, 7 um wide, which drops on Metal5 into
the capacitor's plate at its foot. The drain bars end in the same stack on
the right, which the vcc feed on TopMetal2 reaches through TopVia2 near its
middle. The gates are joined by contacted poly bars along both ends of the
fingers.

vcc reaches the clamp on a TopMetal2 line 5 um wide from the enable clamp's
vcc, where a via stack rises from the vcc Metal3 at the core's left. That
line carries only the supply current of the driver, the bias and the enable
clamp in operation. A discharge enters at the VCC pad, which is bonded to the
clamp's TopMetal1 plate, and the GND_OUT pads take it from the vss_out plane
through the filter row, whose strap to the vcas bypass was widened to 26 um.
Capacitance-only extraction sees none of this wiring's resistance. The
clamp's metal is sized for a discharge, not for DC: at the HBM peak of
0.67 A a drain bar carries about 22 mA and a spine up to 0.67 A. No ESD
current rule of the kit was read, so these widths are not checked against
one.

Every junction and bottom plate of the clamp is on vss_out, and the
extracted core has 590 fF between VCC and vss_out with it, where the package
tolerates 10 pF or more (doc/inductance.rst). The clamp adds 11 MOS devices
and 6 npn13G2 to the extracted core. In the
function testbench at tt they cost about 22 s and 14 s of CPU time
(doc/failures.rst, case 25).
