# ribtankdriver

ribtankdriver is a 2.45 GHz two-stage power-amplifier driver in IHP SG13G2 for
the transmitter of an industrial wireless sensor chip. It delivers at least
10 dBm output P1dB into 50 ohm from -40 to 105 C on a 2.3 to 2.7 V supply. Its
RF input is protected against a +/-1 kV human-body-model discharge by an L-C
tank whose shunt coil carries the discharge to ground, VCC by an
edge-triggered supply clamp, and RFOUT by an output tank whose shunt coil
carries a discharge to GND_OUT.

A common-emitter npn13G2 driver feeds a cascode output stage of four npn13G2
cells with rsil emitter ballast. Each cell's top device has its base bypassed
by its own cap_cmim and its collector loaded by a small snubber, and a shunt
feedback resistor from the collectors to the bottom bases sets the output
stage's gain and output resistance. The output stage drives the 50 ohm load
through a choke and a cap_cmim DC block. A current mirror with a beta helper
sets both stages from a 200 uA reference current, and an sg13_hv_nmos switch
in the mirror turns the amplifier off when EN is low, while a small nMOS
clamps the bias line to GND_OUT. The EN pin has a clamp of
an rsil resistor and npn13G2 collector-base diodes. The core feeds the driver
and the bias from VCC through their own RC filter. An RC timer, one sg13_hv
inverter and a wide sg13_hv_nmos clamp VCC to GND_OUT during a discharge,
and collector-base diodes carry a negative one. The input side returns to
GND and the output side to GND_OUT, two ground pins that meet only on the
package's paddle.

## 1. Block diagram

The core holds the driver, the output stage, the bias, the enable clamp, the
supply network and the supply clamp, and it is the part that is drawn and
extracted. The input tank's coil, the choke and the output tank's coil stay
outside it as lumped coils with a Q of 10 at 2.45 GHz.

```
  RFIN o---+-----||-----+ in                                      VCC o----+-----------+
           |    C_in    |                                                  |           |
        L_esd (coil)   +----------+   int   +---------------+  coll     choke (coil)  clamp: RC timer,
           |           | driver   |-------->| output        |------------+           |  inverter, nMOS,
          GND          | CE npn   |    +--->| cascode npn   |---+                    |  CB diodes back
                       +----------+    |    | rsil ballast  |   |---||---+-o RFOUT  GND_OUT
                          ^ vb_drv     |    +---------------+   |  C_dc  |  (50 ohm)
                          |            +---- 1.5 kohm feedback -+   25 ohm, 0.5 pF to GND_OUT,
                          |                                          L_out (12 nH coil) to GND_OUT
                          |                    ^ vb_out   ^ vcas (bypassed)
                     +----+--------------------+----------+--+
  IREF o------------>| bias: npn mirror, beta helper, enable |
   (200 uA)          +-------------------^-------------------+
                                         | en_int
                     +-------------------+---+
  EN o-------------->| enclamp: rsil, CB diodes|
                     +-----------------------+
                     +-----------------------------------------+
  VCC o------------->| supply: vccf filter, 8.4 ohm and 24.6 pF |--> vccf (driver, bias)
                     +-----------------------------------------+

  GND (vss):      tank, driver, bias, enable clamp
  GND_OUT (vss_out): output cells, bypasses, snubbers, feedback, supply filter,
                     supply clamp, output tank, substrate
```

## 2. Pins

The amplifier has the seven pins listed in the following table. EN is a static
level from logic on the same supply.

| Pin     | Kind      | Level                           | Function                                       |
|---------|-----------|---------------------------------|------------------------------------------------|
| RFIN    | RF input  | 50 ohm                          | signal input and HBM zap pin                   |
| RFOUT   | RF output | 50 ohm load                     | amplified signal, DC blocked, output tank      |
| VCC     | supply    | 2.3 to 2.7 V, ramp ≥ 20 us      | both stages, bias, enable and supply clamps    |
| GND     | ground    | 0 V, net vss, three pads        | input tank, driver, bias, enable clamp         |
| GND_OUT | ground    | 0 V, net vss_out, three pads    | output stage, supply filter and clamp, substrate |
| EN      | input     | 0 or VCC, static                | high enables the amplifier                     |
| IREF    | input     | 200 uA into the pin, at ≤ 2.0 V | reference current                              |

The reference that drives IREF must deliver its 200 uA up to 2.0 V on the pin.
Every testbench feeds IREF from a source with exactly that compliance and
1 Mohm beside it. The ground nets are named vss and vss_out in every netlist,
because ngspice joins every node named gnd to its global ground. No device
joins vss and vss_out on chip, and the substrate is vss_out alone, so GND and
GND_OUT must be joined on the package's paddle. The junctions and plates that
link the two grounds through the substrate are in the extracted netlist, on
which the package and board rows are judged.

VCC must ramp from 0 to 2.7 V in 20 us or slower. A faster ramp fires the
supply clamp while it lasts (about 1.6 times the timer's 1.5 us after the
ramp starts), and the clamp lets go afterwards. RFIN, RFOUT and VCC each
withstand +/-1 kV HBM against the ground pins, and RFIN and RFOUT also
against VCC (section 6 and the datasheet, section 8).

The maximum at RFIN is not stated for the current circuit, because
doc/rated_input.rst was made before the two ground pins and was not rerun.
At P1dB, reached at -7.4 to -5.7 dBm available, the top devices' peak Vcb
stays at or below 1.90 V (top_vcb), under the 2.12 V bound, where the kit's
avalanche model holds (M - 1 at most 0.1) at 105 C. doc/avalanche.rst
derives the bound.

The amplifier is specified in a QFN package with an exposed paddle, under the
two conditions of the following table. GND and GND_OUT are each a group of
three pads, every pad with its own bond wire to the paddle, and the netlists
keep one net for each group. The pads stand in the order GND1, GND2, GND3,
GND_OUT1, GND_OUT2, GND_OUT3 along one die edge, so GND3 and GND_OUT1 are the
nearest wires of the two groups. Every pad is the kit's bondpad, a 60 um
octagon of TopMetal2 alone, whose capacitance to the substrate (vss_out) is
taken from its extracted layout: 15.8 fF. The three GND pads therefore add
47.5 fF between vss and vss_out. The pad is drawn by layout/pad.py only for
its extraction. It is not part of the core, and no DRC was run on it. The project's package rows (k_package,
s21_package, s11_package, s11_wide_package, s22_wide_package) are judged
under the first condition and its board rows (k_board, s21_board, s11_board,
s11_wide_board, s22_wide_board) under the second, at every corner on the
extracted core.

| Condition | VCC                          | GND and GND_OUT                                                                 | RF source and load, supply, IREF |
|-----------|------------------------------|---------------------------------------------------------------------------------|----------------------------------|
| package   | from the supply through 1 nH | three pads each, every wire 0.3 nH and 50 mohm, the wires of a group coupled by 0.3 | returned to the paddle       |
| board     | as the package               | as the package, with GND3 and GND_OUT1 coupled by 0.1                           | RF ports on the board ground, 10 pH from the paddle; supply and IREF on the paddle |

K is held from 0.1 to 10 GHz, the specification's range, and the largest
|S11| and |S22| from 0.1 to 30 GHz are held at or below 1, so that neither
port is active and a reactive termination at one port cannot oscillate with
the other. `make inductance` (doc/inductance.rst) records K from 0.1 to
30 GHz under both conditions at every corner, the capacitance between the
pins that K in the package tolerates, the paddle inductance and the
ground-wire coupling. The ports must return to the paddle, as the two
conditions state.

## 3. Circuit

Each leaf cell is an xschem schematic in design/, and the core and top level
are hand-written SPICE (design/core.spice, design/ribtankdriver.spice). The
main sizes are given in the following table. The reason for each size is
written beside the device in the schematic.

| Block   | Main devices                                                                                   |
|---------|------------------------------------------------------------------------------------------------|
| tank    | 2.6 nH shunt coil, 3.2 pF series cap_cmim                                                      |
| driver  | npn13G2 Nx = 8 at 4.4 mA, 14 ohm rppd degeneration, 14 ohm rsil with 8.4 pF below it, 250 ohm rppd load, 20 ohm rppd base shunt with 12.3 pF, CB diode at the base |
| output  | four cascode cells of npn13G2 Nx = 10, each with a 16.3 ohm rsil ballast (16.7 ohm with its drawn wiring), a 3 pF base bypass fed from vcas through 16.6 ohm, and a 78 ohm, 75 fF collector snubber; 1.5 kohm rppd shunt feedback with 30 fF across it and a 2 pF DC block; 3 pF vcas bypass, 8.4 pF DC block, a 25 ohm and 0.5 pF snubber from RFOUT to vss_out that also tunes the choke |
| bias    | diode-connected npn13G2, reference with 884 ohm rsil, beta helper, 200 um sg13_hv_nmos switch, 10 kohm pull-down, 4 um sg13_hv_nmos bias-line clamp with its inverter, 2.4 pF bias-line bypass, 2 mA vcas sink with 261 ohm rppd |
| supply  | 8.4 ohm rsil and 24.6 pF of cap_cmim feeding vccf to the driver and bias, returned to vss_out |
| enclamp | 200 ohm rsil, CB diodes EN to VCC and GND to EN                                                |
| clamp   | 174 kohm rppd and 8.4 pF cap_cmim timer (1.5 us), inverter of a 76 um sg13_hv_pmos and a 38 um sg13_hv_nmos, 1600 um sg13_hv_nmos in eight fingers from VCC to vss_out, six npn13G2 Nx = 10 CB diodes from vss_out to VCC |
| choke   | 4.7 nH coil between VCC and the collectors                                                     |
| outtank | 12 nH coil from RFOUT to vss_out, with the 8.4 pF DC block as its series element                 |

With EN low the switch cuts the bias line off from the mirror, and a 4 um
sg13_hv_nmos, driven by an inverter from EN, clamps the line to vss_out.
At 105 C and the fast HBT corner, the driver and the bottom output devices
pass avalanche current out of their bases once they conduct, and against
the 10 kohm pull-down alone that current held the line up and the amplifier
on after EN fell (doc/failures.rst, case 32). The clamp and its inverter
return to vss_out, their body, so that they add no junction between the
grounds.

The driver's gain is set by rppd in its load and in the unbypassed part of its
emitter resistor, so it holds over temperature and the resistor corners. The
rest of the emitter resistor is rsil, like the mirror's reference resistor,
and is bypassed in band, so the driver's DC current follows the mirror and
rises only slightly with temperature. The output stage's shunt feedback sets
its gain and its output resistance near 50 ohm in band, which keeps |S22| low
and halves the gain spread that the ballast's temperature coefficient gives.
S21 spans 17.4 to 21.7 dB over the five corners on the extracted core,
against 20.4 to 30.7 dB on the schematic without the feedback. The plan's
window of 19 to 25 dB is missed at slow_hot.

Each top base has its own bypass with the shortest loop to its cell's emitter
return, and the collector snubbers keep K above 1 up to 30 GHz. The vccf
filter returns to vss_out, the output stage's emitter return, so the driver's
output is referred to the same ground as the output stage's input, and the
voltage across the GND_OUT bond wire does not drive the output stage.

In the package the core still couples the two grounds through about
310 fF above a few GHz, mostly the plates of the input side's capacitors and
the GND pads (doc/layout.rst, section 1). With the two wire groups this
capacitance resonates near 14 GHz, where the ports couple through the
grounds and the output would turn active. The output snubber, 25 ohm and
0.5 pF from RFOUT to vss_out, damps that resonance, and its in-band
susceptance tunes the choke in place of a tuning capacitor from the
collectors to VCC, which also coupled the collectors to the supply's bond
wire. It costs about 0.6 dB of P1dB at slow_hot.

The supply clamp holds VCC during a discharge on it. Its timer lags the
discharge's edge, and its single inverter then drives the main device's
gate to VCC within about 1 ns, so VCC's first peak stays below the clamped
plateau without decoupling. The timer holds the clamp on for about 1.5 us,
until the tester's charge is spent, while a ramp of 20 us lags the timer by
only 0.2 V, far below the inverter's trip. The main device is sized for
about 3 V at the HBM peak of 0.67 A at 105 C, because during a zap on VCC
the driver's collector-base junction sits across the clamp (the vccf
filter follows VCC and the base shunt holds the base at GND). Every junction
of the clamp is on vss_out, where its capacitance from VCC does not couple
the grounds. A single inverter has no feedback, so the clamp cannot hold
itself on.

The output tank's 12 nH coil carries an RFOUT discharge to GND_OUT, and
against VCC on through the supply clamp. With the DC block it forms an
L-match that steps the collector's load down, and a 5 nH coil took P1dB at
slow_hot below 10 dBm. At 12 nH the loss is mostly the coil's own, and the
choke is raised to 4.7 nH because the coil loads the DC block inductively.
The DC block carries the pad's voltage during a zap, up to 14.5 V.

The core carries no decoupling array on VCC. The bond wire of VCC is damped
by the output stage's feedback, and the package and board rows hold with it.
The output stage's interstage capacitor sits in the output cell,
where the base feed from the bias meets it. The driver's bias enters at the
bottom of its base-shunt capacitor, which is the RF ground of the feed.

## 4. Layout

The core is drawn by one Magic Tcl script, layout/core.tcl, from KLayout's
SG13_dev PCells written by layout/devices.py, which holds every device size.
`make layout` builds build/layout/core.gds. The core measures 471.3 by
232.6 um (109,600 um2). It is DRC-clean in the kit's KLayout deck and matches
its schematic, with both ground pins, in LVS, both in `signoff run
signoff/core.toml`. Density and antenna rules were not run.

![Core layout](doc/img/layout.png)

The core has two grounds. vss_out is the output side's ground and the
substrate: every ptap1 and every device's substrate terminal is on it. It
returns the output cells, their bypass and snubber capacitors, the vcas
bypass and the supply's filter capacitors, and it is one Metal5 plane: the
output cells' bypass capacitors' bottom plates joined under the cells, with
the vcas bypass below them and the row of filter capacitors under the bias.
vss returns the driver, the bias and the enable clamp, and touches no tap.
Its metal over the substrate couples the two grounds, so it runs on
TopMetal1 wherever it is wide. The driver's base-shunt and e2 bypass
capacitors and the bias line capacitor have vss on the top plate and the
signal on the bottom plate. The driver returns through the joined top
plates of its capacitors, the bias with the enable clamp on its own
TopMetal1 trunk, and the two meet only on the vss pad. The extracted core
has 69.4 fF between the two grounds, against 250 fF when the substrate was
vss, and the models of the resistors with one end on vss add 25.9 fF. The
turned capacitors' bottom plates still face the substrate on nodes that
their capacitors hold at vss at RF, and they add about 170 fF.
doc/layout.rst gives each part's share. The output snubber hangs below the
fourth cell, beside the DC block.

The supply clamp is its own block in the core's lower right corner, beside
the filter row, whose bottom plate it shares as vss_out. Its main device is
eight fingers of 200 um upright at the core's right edge, with one substrate
tie along its side, and Metal3 bars across the fingers end in a source spine
and a drain spine stacked to TopMetal1. The VCC pad is bonded to the clamp's
TopMetal1 plate, and a 5 um TopMetal2 line carries vcc from there to the
enable clamp and the vccf feed. The enable switch is four fingers of 50 um
beside the bias, because every extracted finger costs CPU time in every
transient testbench (doc/failures.rst, cases 25 and 29). The bias-line
clamp and its inverter stand between the switch and the vcas sink, within
20 um of the switch's substrate tie, into which both nMOS return.
doc/layout.rst, section 6, describes the clamp's discharge path.

The four output cells stand in a row at a 50 um pitch, and the bias
reference device stands beside the first cell at the height of the bottom
transistors. Each cell carries its current in a straight column from the
TopMetal1 collector bus down through wide plates and via arrays to the
bottom emitter and a 12 um wide rsil ballast under the cell's bypass
capacitor, whose ground end rises through a via stack into the vss_out plane
right above it. With the 1.13 to 1.28 ohm that resistance extraction finds
from each emitter to the vss_out pin, heads included, each cell has 16.7 to
16.8 ohm of emitter resistance. Every DC path is within the kit's
current-density limits at 1.5 times its current at P1dB at fast_hot; the
ballast's heads are the closest, at 91 % of the Metal1 limit. doc/layout.rst
(`make layout-doc`) gives the table of every path and the extracted emitter
wiring, and doc/core_rc.rst (`make core-rc`) the specification's rows with
the core extracted with resistance.

Each cell's 3 pF bypass capacitor lies over its own cell, so that the loop
from the top base through the capacitor to the cell's emitter return, the
ballast's ground end, stays over the cell. Its inductance, estimated from
the drawn geometry in layout/loops.csv and doubled, is 0.019 nH. The
bypass-loop sweep of `make inductance` runs in the package on the schematic
leaves, because the loops are patched into the output cell, and K stays at
or above 1 with |S22| below 1 to 30 GHz up to the sweep's end, 2 nH, at tt
and fast_cold. The extracted core, whose coupling between the grounds the
schematic leaves lack, has K below 1 near 15 GHz in the package even with no
loop inductance (doc/inductance.rst). The output stage's shunt feedback sits at the left end of the row, between
the collector bus and the input coupling capacitor, whose bottom plate
(vb_out) its 2 pF capacitor shares. Every port and every inner net that a
testbench probes is labelled in the top cell.

The core's schematic for LVS and simulation, build/core/core.spice, is made
flat by tools/flatten_core.py with the names that Magic gives an extracted
net (xoutput_m1) and device (Xoutput_XQ5). A probe therefore reads the same
node on the schematic and on the extracted core.

## 5. Model

model/ribtankdriver.va is a Verilog-A model of the amplifier between its
50 ohm ports for system simulation. It holds the two stages in cascade: the
driver, a resistive input and a source with its own AM-AM table behind its
output resistance, loaded by the cascode's input resistance, then the
cascode, a source with its own table behind the output resistance. Each
table is an odd, piecewise-linear curve of twelve knots. `make model`
compiles it with OpenVAF into build/model/ribtankdriver.osdi, which signoff
loads for every run. The compiled file is not committed.

The model testbench (model/bench.py, the bench model of
signoff/ribtankdriver.toml) fits one card at each corner from testbenches of
the two stages, never from the whole amplifier. Each stage runs from the
flat schematic core inside the real top level, with the extracted wiring
capacitance of its own nets, and with the other stage idle and its
interstage terminal cut. Two-port runs give each stage's gain and the
interstage impedances, the driver's stepped-power run is loaded by the
cascode's input impedance and the cascode's is fed from the driver's output
impedance, and model/fit.py fits each stage's table to its own compression
curve. The composed model and the whole extracted amplifier then run in one
stepped-power testbench, and the rows model (P1dB within 0.5 dB) and
p1db_model (model P1dB of at least 10 dBm) are judged on them. `make
model-curves` runs the testbench at every corner, draws the model's AM-AM
curves and writes the fitted cards into model/cards.spice. The model, its
equations and its fits are described in the datasheet, doc/datasheet.rst,
section 11.

## 6. Results

The following table was generated by tools/results_table.py from the
spec/values.csv files of `signoff run signoff/ribtankdriver.toml` and `signoff
run signoff/core.toml`, both from one `make test`. Every row simulates the
core from its extracted layout (capacitance only) with the tank and the choke
as schematics. The Netlist column is read from each run's list of cells,
because signoff's values.csv labels every value of a models configuration
"schematic", the extracted ones too, and the status column of `signoff sim`
(the table that `make` prints) says "met on the schematic" for them. The two
model rows come from the fitted model, which is compared with the extracted
core. "Worst" is the worst value over the row's corners, samples and
conditions, and rows marked (project) are the project's own, not the
specification's. The datasheet, doc/datasheet.rst, gives the same table in
its section 5.

| Row | Figure | Limit | tt | Worst | Where | Netlist | Run |
|---|---|---|---|---|---|---|---|
| s21 | sparams.s21_db | ≥ 16 dB | 19.81 | 17.28 | slow_hot | extracted core | signoff run signoff/ribtankdriver.toml |
| s11 | sparams.s11_max_db | ≤ -8 dB | -32.51 | -22.05 | slow_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| k | sparams.k_min | ≥ 1 | 124 | 108.8 | fast_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| delta | sparams.delta_max | ≤ 1 | 0.4653 | 0.4947 | slow_hot | extracted core | signoff run signoff/ribtankdriver.toml |
| p1db | compression.p1db_dbm | ≥ 10 dBm | 12.31 | 10.24 | slow_hot | extracted core | signoff run signoff/ribtankdriver.toml |
| pae | compression.pae_pct | ≥ 10 % | 19.09 | 14.51 | slow_hot | extracted core | signoff run signoff/ribtankdriver.toml |
| hbm_high | hbm.vbase_max_v | ≤ 1.2 V | – | 0.4302 | tt temp=105 | extracted core | signoff run signoff/ribtankdriver.toml |
| hbm_low | hbm.vbase_min_v | ≥ -0.8 V | – | -0.4297 | tt temp=-40 | extracted core | signoff run signoff/ribtankdriver.toml |
| iq | iq.iq_ma | ≤ 60 mA | 32.5 | 32.5 | tt | extracted core | signoff run signoff/ribtankdriver.toml |
| iq_mismatch | iq.iq_ma | ≤ 60 mA | – | 33.83 | tt sample 9 | extracted core | signoff run signoff/ribtankdriver.toml |
| function_tt | function.gain_db | ≥ 16 dB | 19.76 | 19.76 | tt | extracted core | signoff run signoff/ribtankdriver.toml |
| function | function.gain_db | ≥ 16 dB | 19.76 | 17.22 | slow_hot | extracted core | signoff run signoff/ribtankdriver.toml |
| model | model.p1db_error_db | ≤ 0.5 dB | 0.194 | 0.245 | slow_hot | model against the extracted core | signoff run signoff/ribtankdriver.toml |
| p1db_model | model.p1db_dbm | ≥ 10 dBm | 12.51 | 10.5 | slow_hot | model fitted to the extracted core | signoff run signoff/ribtankdriver.toml |
| en_leak | enleak.leak_ua | ≤ 1 uA (stretch) | – | 2.207e-05 | fast_cold temp=105 vdd=2.7 | extracted core | signoff run signoff/ribtankdriver.toml |
| oip3 | twotone.oip3_dbm | ≥ 19 dBm (stretch) | 24.43 | 24.43 | tt | extracted core | signoff run signoff/ribtankdriver.toml |
| iq_off (project) | offstate.iq_off_ua | ≤ 10 uA | 0.2507 | 0.6981 | slow_hot | extracted core | signoff run signoff/ribtankdriver.toml |
| iq_disable (project) | disable.iq_disable_ua | ≤ 10 uA | 0.2518 | 0.6996 | slow_hot | extracted core | signoff run signoff/ribtankdriver.toml |
| iq_disable_mismatch (project) | disable.iq_disable_ua | ≤ 10 uA | – | 0.2612 | fast_hot sample 2 | extracted core | signoff run signoff/ribtankdriver.toml |
| bias_vce (project) | iq.bias_vce_max_v | ≤ 1.6 V | 1.053 | 1.443 | fast_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| iref_pin (project) | iq.iref_pin_v | ≤ 2 V | 1.785 | 1.902 | slow_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| k_wide (project) | sparams.k_wide_min | ≥ 1 | 124 | 108.8 | fast_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| k_package (project) | sparams_package.k_min | ≥ 1 | 1.476 | 1.187 | fast_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| s21_package (project) | sparams_package.s21_db | ≥ 16 dB | 19.95 | 17.12 | slow_hot | extracted core | signoff run signoff/ribtankdriver.toml |
| s11_package (project) | sparams_package.s11_max_db | ≤ -8 dB | -23.92 | -19.16 | slow_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| k_board (project) | sparams_board.k_min | ≥ 1 | 1.56 | 1.233 | fast_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| s21_board (project) | sparams_board.s21_db | ≥ 16 dB | 19.91 | 17.11 | slow_hot | extracted core | signoff run signoff/ribtankdriver.toml |
| s11_board (project) | sparams_board.s11_max_db | ≤ -8 dB | -26.62 | -20.42 | slow_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| s11_wide_package (project) | sparams_package.s11_wide_max | ≤ 1 | 0.8507 | 0.8508 | fast_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| s22_wide_package (project) | sparams_package.s22_wide_max | ≤ 1 | 0.76 | 0.9559 | fast_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| s11_wide_board (project) | sparams_board.s11_wide_max | ≤ 1 | 0.8507 | 0.8508 | fast_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| s22_wide_board (project) | sparams_board.s22_wide_max | ≤ 1 | 0.7428 | 0.9413 | fast_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| cell_sharing (project) | iq.cell_share_max | ≤ 1.1 | – | 1.053 | tt sample 18 | extracted core | signoff run signoff/ribtankdriver.toml |
| top_vcb (project) | compression.top_vcb_pk_v | ≤ 2.12 V | 1.792 | 1.897 | fast_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| vcas_ripple (project) | compression.vcas_pp_v | ≤ 0.1 V | 0.03599 | 0.08477 | fast_cold | extracted core | signoff run signoff/ribtankdriver.toml |
| vcc_zap_high (project) | hbm_vcc.vcc_max_v | ≤ 3.6 V | – | 2.91 | tt temp=105 | extracted core | signoff run signoff/ribtankdriver.toml |
| vcc_zap_low (project) | hbm_vcc.vcc_min_v | ≥ -2 V | – | -1.39 | tt temp=-40 | extracted core | signoff run signoff/ribtankdriver.toml |
| zap_driver_vcb (project) | hbm_vcc.driver_vcb_max_v | ≤ 3.6 V | – | 2.752 | tt temp=105 | extracted core | signoff run signoff/ribtankdriver.toml |
| rfin_vcc_driver_vcb (project) | hbm_rfin_vcc.driver_vcb_max_v | ≤ 3.6 V | – | 3.102 | tt temp=105 | extracted core | signoff run signoff/ribtankdriver.toml |
| rfin_vcc_high (project) | hbm_rfin_vcc.vbase_max_v | ≤ 1.2 V | – | 0.3478 | tt temp=105 | extracted core | signoff run signoff/ribtankdriver.toml |
| rfin_vcc_low (project) | hbm_rfin_vcc.vbase_min_v | ≥ -0.8 V | – | -0.3397 | tt temp=-40 | extracted core | signoff run signoff/ribtankdriver.toml |
| clamp_powerup_peak (project) | powerup.clamp_peak_ma | ≤ 1 mA | – | 0.0002136 | fast_hot vdd=2.7 | extracted core | signoff run signoff/ribtankdriver.toml |
| clamp_powerup (project) | powerup.clamp_end_ua | ≤ 1 uA | – | 0.04114 | fast_hot vdd=2.7 | extracted core | signoff run signoff/ribtankdriver.toml |
| clamp_powerup_fast (project) | powerup_fast.clamp_end_ua | ≤ 1 uA | – | 0.04114 | fast_hot vdd=2.7 | extracted core | signoff run signoff/ribtankdriver.toml |
| clamp_rf (project) | rf_package.clamp_ua | ≤ 10 uA | 7.798e-05 | 0.04817 | fast_hot | extracted core | signoff run signoff/ribtankdriver.toml |
| rfout_zap_high (project) | hbm_rfout.coll_max_v | ≤ 3.6 V | – | 2.883 | tt temp=105 | extracted core | signoff run signoff/ribtankdriver.toml |
| rfout_zap_low (project) | hbm_rfout.coll_min_v | ≥ -2 V | – | -1.362 | tt temp=-40 | extracted core | signoff run signoff/ribtankdriver.toml |
| s21 | sparams.s21_db | ≥ 16 dB | 19.81 | 17.28 | slow_hot | extracted core | signoff run signoff/core.toml |

The project's own rows hold what the specification leaves open. iq_off holds
the supply current with EN low to 10 uA, so that an amplifier that never turns
off cannot pass, and iq_disable holds it to the same 10 uA 3 us after EN falls
from the on state, at every corner and over 20 fixed seeds at fast_hot
(iq_disable_mismatch). bias_vce holds every bias HBT to its 1.6 V rating, and
iref_pin holds the IREF pin to the 2.0 V of section 2. k_wide carries K to
30 GHz, where the bypass loops would make the output active. The package and
board rows are judged under the two conditions of section 2, with every pad's
capacitance, and the four wide rows hold the largest |S11| and |S22| from 0.1
to 30 GHz at or below 1 there. With the output tank in place the largest
|S22| is 0.96, at 14.5 GHz at fast_cold in the package. cell_sharing holds
the highest output cell's current to 1.1 times the mean over 20 fixed
mismatch seeds. top_vcb holds the top devices' peak Vcb at P1dB under
2.12 V, the avalanche bound at 105 C, and vcas_ripple holds the cascode bias
still at P1dB. The zap rows hold VCC, the driver's base and collector-base
and the top collectors during +/-1 kV on VCC, on RFIN against VCC and on
RFOUT, at tt at -40 and 105 C like the specification's HBM rows, with the
two ground pins joined on the paddle through their wires. The clamp rows
hold the supply clamp below 1 mA during the rated 20 us ramp, below 1 uA
20 us after that ramp and after a 1 us ramp, which fires it, and below
10 uA with RF in the package, where VCC has its bond wire.

The runs outside CI and their records are listed in section 8, with the
drawing and circuit that each was made on.

![Compression at the five corners](doc/img/compression.png)

![S-parameters at the five corners](doc/img/sparams.png)

## 7. Use

The project needs the following tools on the machine: `signoff` (the sign-off
command), ngspice 45, xschem 3.4, Magic 8.3, KLayout 0.30, OpenVAF
(openvaf-reloaded), the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make and
Python 3. The Makefile installs the packages of requirements.txt into .venv. signoff judges every figure, and only a run
whose last line is SIGNOFF PASS is signed off.

The make targets are given in the following table. Those below `make test`
run outside CI, and each writes its record into doc/.

| Command                 | Action                                                                             |
|-------------------------|------------------------------------------------------------------------------------|
| `make`                  | netlists the schematics, draws the core, runs the main testbenches at tt            |
| `make test`             | the test command: pytest, then `signoff run` on each configuration in signoff/      |
| `make layout`           | draws the core into build/layout/core.gds                                           |
| `make corners`          | every testbench at every corner, doc/corner_runs.rst                                |
| `make crossings`        | the short testbenches at the crossing corners, doc/crossings.rst                    |
| `make inductance`       | K to 30 GHz at every corner, pin coupling, bypass-loop, paddle and ground-wire limits, doc/inductance.rst |
| `make rated-input`      | compression at 2.7 V at every corner against the avalanche bound, doc/rated_input.rst |
| `make avalanche`        | the avalanche bound from the model card and from ngspice (doc/avalanche.rst)        |
| `make core-compression` | compression at tt on the schematic and on the extracted core, doc/core_compression.rst |
| `make core-rc`          | sparams, package, board, compression and function at every corner, core extracted with resistance, doc/core_rc.rst |
| `make layout-doc`       | current density of every DC path and the emitters' extracted wiring, doc/layout.rst |
| `make model`            | compiles the Verilog-A model with OpenVAF (also part of `make test`)                |
| `make model-curves`     | the model testbench at every corner, model/cards.spice and doc/img/model_amam.png   |
| `make datasheet`        | after `make test`: the tank-loss runs, then the datasheet's tables and plots        |

CI runs `.ci/run`, which checks the tools, installs python3-venv where it is
missing and calls `make test`. On a fresh clone with an empty HOME it took
27.7 minutes (1,662 s) on this machine's 8 cores and 115 minutes of CPU
time (user and system), so a machine with 2 cores needs about 60 minutes.
The rows took 840 s of it, where the two-tone testbench is the longest run,
and the three circuit faults 707 s, most of it the model testbench at five
corners under the ballast fault. A second clean-clone run, of the commit
that carries these figures, took 29.5 minutes and 121 minutes of CPU while
`make` ran in another clone beside it, and printed the same values. The CPU time of each testbench at one corner in that run is given in the
following table, from the run folders' file times, which on a loaded
machine count the run's wall time on its one thread.

| Testbench | Run | Seconds | Runs in CI | Seconds, all runs |
|---|---|---|---|---|
| compression | tt | 309 | 5 | 1566 |
| disable | tt | 13 | 25 | 575 |
| enleak | tt temp=105 vdd=2.7 | 1 | 5 | 7 |
| function | tt | 62 | 5 | 276 |
| hbm | tt temp=-40 | 23 | 2 | 45 |
| hbm_rfin_vcc | tt temp=-40 | 4 | 2 | 10 |
| hbm_rfout | tt temp=-40 | 24 | 2 | 47 |
| hbm_vcc | tt temp=-40 | 8 | 2 | 16 |
| iq | tt | 33 | 25 | 763 |
| model | tt | 270 | 5 | 1396 |
| offstate | tt | 2 | 5 | 9 |
| powerup | tt vdd=2.7 | 3 | 5 | 16 |
| powerup_fast | tt vdd=2.7 | 2 | 5 | 11 |
| rf_package | tt | 31 | 5 | 212 |
| sparams | tt | 2 | 5 | 10 |
| sparams_board | tt | 1 | 5 | 6 |
| sparams_package | tt | 1 | 5 | 7 |
| twotone | tt | 492 | 1 | 492 |

## 8. Status

`signoff run signoff/core.toml` ends in SIGNOFF PASS: the drawn core, the
supply clamp included, is DRC-clean, matches its schematic with both ground
pins, meets S21 at every corner on its extracted netlist, and its planted
layout fault (the third cell's ballast via array dropped) is caught by LVS.

`signoff run signoff/ribtankdriver.toml` ends in SIGNOFF OPEN. Every row of
the specification and every project row is met on the extracted core at
every corner, with the supply clamp drawn and the output tank in place, the
package and board rows included, with three wires a ground pin and every
pad's capacitance. The amplifier turns off again when EN falls from the on
state (iq_disable, at most 0.70 uA). The specification's later work, the
Zener-free supply clamp and the protection of RFOUT, is built. The planted
faults of the tank's series cap_cmim (entered 4.6 um wide in place of
46 um, which fails S11) and of the output cells' ballast (3 um wide in place
of 12 um, in the layout and the schematic alike, which drops the fitted
model's P1dB below 10 dBm) are caught. The supply clamp's timer capacitor
entered 7.5 um square in place of 75 um is not counted as caught: under it
VCC passes 11.5 V during +1 kV on VCC, beyond the range of the models, and
both zap runs stop with a time step too small before they print a figure
(doc/failures.rst, case 33). It stands in signoff/pending, which also holds
one row from a record outside CI: with the core extracted with resistance,
P1dB at slow_hot is 9.96 dBm against 10 dBm (doc/failures.rst, case 31).
The closest margins are P1dB at slow_hot (10.24 dBm), the model's P1dB at
slow_hot (10.50 dBm) and vcas_ripple at fast_cold (0.085 V against 0.1 V).

`make inductance`, `make core-rc`, the current-density table of
doc/layout.rst (`make layout-doc`), the model's fitted cards and AM-AM plot
(`make model-curves`) and the datasheet (`make datasheet`, from the sign-off
values of the clean-clone CI run of section 7) were made on the final
drawing, with the bias-line clamp. In doc/inductance.rst, K from 0.1 to
30 GHz reaches its goal of 1 only at slow_hot and falls to 0.25 near
15.1 GHz at fast_cold in the package. K in the package tolerates 0.2 pF
added between the grounds or from VCC to vss at tt and 0.1 pF at fast_cold,
short of the goal of 0.3 pF, and at least 10 pF from VCC to vss_out (goal
5 pF), where the clamp's junctions sit. On the board it tolerates 54 pH
from the paddle to the board and a coupling of 0.5 between the ground
groups at fast_cold (goals 20 pH and 0.2). With the core extracted with
resistance (doc/core_rc.rst), P1dB at slow_hot is 9.96 dBm, 0.04 dB short of
the specification's 10 dBm, and every other row that the record runs is
met: S21 at least 17.03 dB, in the package and on the board K at least 1.29
and S21 at least 16.50 dB, all at their worst corners.

doc/crossings.rst (`make crossings`) and doc/core_compression.rst (`make
core-compression`) were made on the drawing before the supply clamp and the
output tank and were not rerun. There, top_vcb missed by 25 mV at
rc_slow_hbt_fast_cold (2.145 V at -40 C and 2.7 V against the row's 2.12 V,
the avalanche bound at 105 C). doc/corner_runs.rst and doc/rated_input.rst
were made on the circuit before the two ground pins and were not rerun.

The datasheet is doc/datasheet.rst, and doc/port_note.rst records each change
from the reference design and its reason.

The IP has no logic. EN is a static level, so there is no logic testbench,
flow or logic fault.
