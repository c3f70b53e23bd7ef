==============================
ribtankdriver: design review
==============================

1. Findings on the plan
=======================

The design review of the plan, held before design work started, gave the
findings in the following table. Each is listed with its failing case, its
severity, the fix or the reason for none, and the test or run that covers it
now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The choke's series resistance was not in the P1dB budget. A 5 nH, Q = 10
       choke drops 0.24 V at 31 mA and loads the output with 770 ohm, giving
       about 9 dBm at slow_cold.
     - serious
     - A 4 nH choke, resonated at 2.45 GHz with the collector capacitance,
       first by a 0.34 pF cap_cmim and now by the output snubber's 0.5 pF
       (finding 38). Its DC drop and loss are in every compression run.
     - p1db and pae rows at every corner (compression bench).
   * - 2
     - CB diodes alone cannot hold the driver base above -0.8 V at -40 C.
     - serious
     - The base shunt (20 ohm rppd and 12.3 pF of cap_cmim) is the charge
       sink. Cin is 3.2 pF, so the base moves by a fraction of the pad
       voltage. One Nx = 10 CB diode takes the rest.
     - hbm_low at tt, -40 and 105 C: -0.426 V at -40 C (extracted core).
   * - 3
     - The injected current is several times the estimate and a positive zap
       reaches 1.28 V with Nx = 2.
     - serious
     - Driver Nx = 8, small Cin, bench from an explicit zero state. No forward
       clamp was needed.
     - hbm_high at tt, -40 and 105 C: 0.426 V at 105 C (extracted core). The
       bench checks the network into a short (0.636 A, 6.35 ns rise, 148 ns
       decay) and voids the run when it leaves the standard's window.
   * - 4
     - A VCC divider cannot set vcas at both supply ends.
     - serious
     - vcas is VCC less 2 mA through a 270 ohm rppd, set by a mirrored sink, so
       it follows VCC with slope one.
     - Compression bench prints each HBT's DC and peak Vce and Vcb; p1db at
       slow_cold.
   * - 5
     - A plain common-emitter input cannot be matched by the tank.
     - moderate
     - Resistive base shunt near 20 ohm.
     - s11 row at every corner.
   * - 6
     - The driver's DC window is infeasible with an rsil load.
     - moderate
     - rppd load of 250 ohm. The degeneration is rsil so that the driver's
       current tracks the reference resistor (within 5 % over the corners).
     - s21 and function rows at slow_hot and fast_cold, driver Vce printed by
       the compression bench.
   * - 7
     - The ballast's temperature coefficient widens the gain spread.
     - moderate
     - S21 at tt is 24.6 dB, above the 21.5 to 23 dB planned, so that slow_hot
       keeps 3.3 dB of margin (19.3 dB on the extracted core). fast_cold then
       reaches 29.8 dB, where K is still 416 or more.
     - s21 at slow_hot, k at fast_cold.
   * - 8
     - Breakdown is worst at fast_hot, where avalanche is strongest.
     - moderate
     - vcas source of 261 ohm, each top base bypassed by its own 3 pF and
       vcas by 3 pF (finding 22).
     - top_vcb row (project) at every corner. The compression bench prints
       each top device's peak Vcb and its mean and most negative base current
       (ib_topN_ua, ib_topN_min_ma).
   * - 9
     - Zero-current starts can stall the self-heated HBT models.
     - moderate
     - iq is taken from a deck enabled from t = 0. The off-state current has
       its own deck. The hbm bench starts from an explicit zero state.
     - hbm rows at -40 C and the function row at slow_cold and fast_cold, all
       completed.
   * - 10
     - The en_leak row did not pin the supply.
     - moderate
     - The row runs at 105 C and 2.7 V.
     - en_leak stretch row.
   * - 11
     - Shunt feedback starves the driver, so its gain must come from
       degeneration.
     - serious
     - Base shunt for the input and 24 ohm emitter degeneration for the gain.
     - Compression at slow_hot and slow_cold, s11 and s21 rows.
   * - 12
     - The vcas target sat on a P1dB cliff, and slow_hot binds P1dB.
     - serious
     - Bottom DC Vce is 0.64 V at slow_cold. slow_hot is a corner of the
       compression bench.
     - Compression at slow_hot, p1db and pae rows.
   * - 13
     - A pure emitter-ratio mirror gives an eighth of the current.
     - moderate
     - The reference has an 884 ohm rsil emitter resistor.
     - iq row and the compression bench's supply current at every corner.
   * - 14
     - An enable switch in the reference's emitter leaves the amplifier on.
     - serious
     - The sg13_hv_nmos switch sits between the helper's emitter and the bias
       line, with a 10 kohm pull-down. The reference's base stays on the
       helper's side, so IREF is sunk by the reference when EN is low and the
       supply current is under 1 uA.
     - iq_off row (project) at every corner, and the function bench, which
       starts with EN low.
   * - 15
     - The IREF pin exceeds 1.9 V at slow_cold.
     - moderate
     - The pin is specified at 2.0 V or less. See case 3 of section 2.
     - iref_pin row (project) at every corner.
   * - 16
     - Shared ground inductance can break K, and K cannot see internal loops.
     - serious
     - The driver, the output cells, the bias and the supply cell each have
       their own vss trunk in the drawn core, meeting only at the port. The
       ground-return run gives the largest return shared with the RF ports
       that keeps K above 1: 15 pH at tt and 5 pH at fast_cold (finding 24).
     - Ground-return run (``make inductance``), doc/inductance.rst. The iq
       bench prints the output's residual after a 1 mA, 100 ps kick.
   * - 17
     - The bench grid had no point in the band, and the tank's loss was defined
       between 50 ohm ports.
     - moderate
     - The sparams bench adds an 81-point linear sweep over 2.40 to 2.48 GHz.
       The datasheet's tank loss will use the driver's input as load.
     - sparams bench. Tank loss into the driver's input at every corner in
       the datasheet, section 6 (``make datasheet``, extracted core).
   * - 18
     - Smaller points: the model bench's budget, and K of exactly 1 passing.
     - minor
     - The row keeps min = 1, and the datasheet states the least K with its
       frequency. The model testbench reruns the whole amplifier's
       compression, and takes about 6 minutes a corner on the extracted core.
     - k row, and the datasheet's stability table (``make datasheet``). The
       model testbench runs at every corner in CI.

2. Cases from the second review
===============================

Three further cases were found by reading the plan. Each was run or checked
as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Case
     - Result
     - Covered by
   * - 1
     - S11, K and delta were to be judged on the extracted core, but only S21
       was planned for the configuration that extracts.
     - Held. The core is now drawn, and signoff/ribtankdriver.toml lists it
       with its layout, so every row there, s11, k and delta included, runs
       on the extracted core. signoff/core.toml judges s21 on the core alone.
     - s11, k and delta rows at every corner on the extracted core.
   * - 2
     - The reference and helper HBTs would sit near 1.85 V of DC Vce.
     - Held. A diode-connected npn13G2 now sits between the IREF node and the
       reference's collector, and a 3 kohm rppd in the helper's collector.
       The vcas sink has a 326 ohm dropping resistor for the same reason.
       The highest bias Vce is 1.43 V (fast_cold, extracted core).
     - bias_vce row (project), iq.bias_vce_max_v at most 1.6 V at every
       corner.
   * - 3
     - The IREF pin was promised at 1.9 V but may need 2.0 V.
     - Held. The pin is specified at 2.0 V, and every bench's IREF source
       delivers 200 uA only up to 2.0 V (tanh roll-off centred at 2.025 V).
       The highest pin voltage is 1.90 V (slow_cold).
     - iref_pin row (project), iq.iref_pin_v at most 2.0 V at every corner.

3. First gates
==============

The HBM and compression gates were run on the first circuit before the other
benches, and met there (first HBM runs at -40 and 105 C: -0.65 to 0.65 V,
first compression runs: 12.5 dBm at slow_cold and 11.5 dBm at slow_hot). The
following table gives their results on the circuit as it stands, from
``signoff run signoff/ribtankdriver.toml`` with the extracted core.

.. list-table::
   :header-rows: 1

   * - Gate
     - Corner
     - Result
   * - hbm, +1 kV
     - tt, -40 and 105 C
     - driver base at most 0.426 V (limit 1.2 V)
   * - hbm, -1 kV
     - tt, -40 and 105 C
     - driver base at least -0.426 V (limit -0.8 V)
   * - compression
     - slow_cold
     - P1dB 12.52 dBm, PAE 23.0 %
   * - compression
     - slow_hot
     - P1dB 11.20 dBm, PAE 18.3 %

Both gates were met at the first attempt, so doc/attempts holds no record.

4. Findings on the first circuit
================================

The review of the first circuit worked from its netlists, testbenches and CI
run. The findings in the following table were repaired on the schematic before
the core was drawn. The results quoted are from ``signoff run
signoff/ribtankdriver.toml`` on the schematic netlists after the repairs, and
from the runs named. README section 5 gives every row on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The ground net ``gnd`` is ngspice's global node, so no inductance
       between the ground pin and the testbench ground had any effect.
     - serious
     - The net is ``vss`` in every cell and level. The README's pin keeps the
       name GND.
     - Ground-return run (``make inductance``): 0.3 nH between the ground pin
       and the testbench ground raises S21 by 3.6 dB at tt and drops K to 0.04.
   * - 20
     - 1 nH in VCC gives K = -6.6, because the core has no supply decoupling.
     - serious
     - 100 pF of cap_cmim behind a 1.7 ohm rsil on VCC (supply cell), and the
       driver's load and the bias fed through 8.4 ohm with 24.6 pF.
     - k_package and s21_package (project rows, VCC through 1 nH, ground pin
       through 0.3 nH, RF ports on the ground pin) at every corner: K at least
       154 and S21 at least 20.3 dB on the schematic.
   * - 21
     - 0.2 nH in the shared vcas bypass makes the output port active to
       10 GHz, and 0.05 nH per loop is the most a per-cell bypass tolerates.
     - serious
     - A 3 pF bypass and a 17 ohm feed at each top base, drawn with the
       shortest loop to the cell's emitter return, and a 78 ohm, 75 fF snubber
       at each top collector.
     - k_wide (project row, 0.1 to 30 GHz) at every corner, K at least 354 on
       the schematic. ``make inductance``: each loop tolerates 0.59 nH at
       fast_cold and 1.5 nH at tt, and the drawn loops' estimate, doubled, is
       run with 0.3 nH of ground return.
   * - 22
     - The top devices avalanche at P1dB, and +6 dBm drives them past the
       model.
     - serious
     - Per-cell bypass of 3 pF and vcas bypass of 3 pF, vcas raised 50 mV, and
       the snubbers, which cut the collector's third harmonic. RFIN is rated at
       -10 dBm, the highest input at which every top device of the extracted
       core stays under the avalanche bound at 2.7 V at every corner.
     - top_vcb (project row, peak Vcb at P1dB at most 2.12 V, the bound at
       105 C) and vcas_ripple (at most 0.1 V) at every corner. doc/avalanche.rst
       derives the bound, ``make rated-input`` gives the rating.
   * - 23
     - Smaller points: ``make`` needs a venv that only CI built, the two-tone
       comment gives the wrong input P1dB, the enable switch has no junction
       areas, the slow corners bias the driver and bottom devices slightly
       forward at DC.
     - minor
     - The Makefile builds the venv for every target that needs it. The
       comment gives -11.8 dBm. The switch carries the junction areas of its 20
       fingers. The forward Vcb is kept, see below.
     - ``make`` and ``make test`` on a fresh clone, in CI.
   * - 24
     - Inductance that the RF ports' ground shares with the ground pin feeds
       the output current back into the input. K falls below 1 above 15 pH at
       tt and above 5 pH at fast_cold.
     - serious for integration
     - No change of the core can remove it, because the path lies outside
       the core. The RF ports must return to the amplifier's own ground pin,
       which is an integration condition of the datasheet.
     - Ground-return run (``make inductance``), doc/inductance.rst.

The vcas source keeps its 261 ohm divider. At P1dB each top base still draws a
net current (8 to 43 uA over the five corners on the extracted core), so there
is no DC avalanche current for vcas to sink, and the per-cell and vcas
bypasses take the RF peaks of up to -3 mA per base (vcas ripple at most
41 mV). Past P1dB the bases' mean current grows to about 0.3 mA each at 2.7 V,
and the divider then lets vcas fall by up to 0.46 V at +6 dBm (fast_hot),
which raises the top Vcb. At the rated -10 dBm the fall is at most 0.12 V
(fast_cold), from the ``make rated-input`` runs. A lower-impedance vcas would need a
larger sink current, because a follower from VCC would set vcas one Vbe down,
on the P1dB cliff of finding 12.

At slow_cold the bottom devices' collector-base junction sits 0.27 V forward
at DC (Vce 0.636 V) and the driver's 0.18 V, from the compression testbench's
first step on the schematic. At -40 C a forward Vbc of 0.3 V conducts a
negligible current, and raising the collectors further would take headroom
from the top devices, whose Vcb binds at the fast corners. The bias is
therefore kept.

The enable switch's junction areas are those of 20 fingers of 10 um with 11
source and 10 drain strips, 0.34 um at the ends and 0.38 um inside (41.0 and
38.0 pm2). The kit's subcircuit estimates similar values when none are given.
The drawn switch carries its own from extraction.

Two read points of the review were not changed. The HBM testbench still zaps
RFIN against the ground pin only, and the iq testbench's kick into RFOUT still
excites neither the bias line nor vcas.

5. Findings on the drawn core and on the plan for the later work
================================================================

The review of the drawn core worked from its extracted netlists and from
package runs on copies of the landed testbenches. The review of the plan for
the later work (two ground pins, the supply clamp, the output tank, the zap
testbenches) was done by hand calculation. The findings are given in the
following table. Findings 29, 30 and 34 belong to the ruggedness work and
are still open, with the figures of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - With one 0.3 nH ground pin, VCC through 1 nH and the RF ports returned
       to the board, K = -0.78 and S11 = -6.9 dB at tt. Two ground pins alone
       gave K = -1.36 in the package at fast_cold, where S21 was 30.7 dB and
       |S22| 0.96 from 1 to 4 GHz.
     - serious
     - Two ground pins, GND (vss) for the input side and the substrate and
       GND_OUT (vss_out) for the output stage and the vccf filter. A 1.5 kohm
       shunt feedback around the output stage sets its output resistance near
       50 ohm and lowers the gain out of band. The driver's gain is set by
       rppd in its load and degeneration, so S21 spans 18.9 to 22.5 dB over the
       corners on the schematic (17.9 to 21.9 dB extracted) instead of 20.4
       to 30.7 dB.
     - k_package, s21_package, s11_package, k_board, s21_board and s11_board
       (project rows) at every corner on the extracted core, now with three
       wires a ground pin (finding 35): all met.
   * - 26
     - Capacitance-only extraction hid 4.9 ohm of vias between each bottom
       emitter and its ballast and 6.8 ohm from the ballast to the ground pin.
       With resistance extracted, S21 at slow_hot fell to 15.94 dB, P1dB to
       8.80 dBm and the function gain to 15.89 dB.
     - serious
     - Every path of the output current redrawn with via arrays and
       TopMetal1 for the collector bus and the vss_out trunk, the ballast
       re-centred with its wiring. The wiring beyond the ballast is at most
       0.52 ohm per cell (doc/layout.rst).
     - ``make core-rc`` (sparams, compression and function at every corner
       on the core extracted with resistance, doc/core_rc.rst). With the
       supply clamp and the output tank, P1dB at slow_hot is 9.96 dBm, a miss
       of 0.04 dB that stands in signoff/pending (doc/failures.rst,
       case 31), and S21 is at least 17.03 dB.
   * - 27
     - The output stage's vias and straps carried up to four times the kit's
       DC current-density limits.
     - serious
     - Every DC path sized for 1.5 times its current at P1dB at fast_hot,
       and the resistors that carry DC widened at unchanged value.
     - The current-density table of doc/layout.rst, from the compression
       testbench's currents (tools/current_density.py fails on any path over
       its limit): every path within its limit, the ballasts' heads
       closest at 91 % of the Metal1 limit.
   * - 28
     - The model is fitted to the whole amplifier's curve and judged against
       the same curve, so its 0.04 to 0.11 dB error measures interpolation.
     - serious
     - Each stage is fitted from its own block testbench at each corner (the
       driver into the cascode's input impedance, the cascode from the
       driver's output impedance), each with an AM-AM table of twelve knots,
       and the composed model is run against the whole extracted amplifier.
       A fit with one Rapp curve a stage missed 0.5 dB (0.55 to 0.67 dB at
       tt), because it cannot follow each stage's soft early compression.
     - model and p1db_model at every corner: worst error 0.25 dB at
       slow_hot, model P1dB 10.50 dBm at slow_hot. The ballast fault
       still fails p1db_model. A pytest case recovers a known two-stage
       composition.
   * - 29
     - The rating of -10 dBm at RFIN cannot reach P1dB at slow_hot, whose
       input P1dB was -7.04 dBm.
     - serious
     - Open. The flatter gain narrows the input P1dB to -7.9 to -6.2 dBm over
       the corners (schematic), but the rule that the rating exceed every
       corner's input P1dB by 1 dB with the top Vcb inside the avalanche bound
       needs a limit on the collector's swing (finding 34).
     - The ruggedness work.
   * - 30
     - A 3:1 load at P1dB drives the top Vcb to 3.40 V at fast_cold against a
       bound of 2.50 V.
     - serious
     - Open. A limit on the collector's swing and a mismatch testbench.
     - The ruggedness work.
   * - 31
     - An anti-parallel diode pair between the grounds and the clamp's
       junctions add about 1.5 pF, which resonates with the two ground wires
       near 5 GHz.
     - serious
     - No device joins vss and vss_out. The 100 pF decoupling array was
       removed too, because its plates over the substrate alone put 0.67 pF
       between the grounds and gave K of about -1 near 8 GHz (failure 19),
       and the ballasts were narrowed. The substrate is now vss_out
       (finding 36), and the remaining coupling is damped by the output
       snubber (finding 38). The supply clamp's junctions are all on
       vss_out, and its negative path is CB diodes from vss_out to VCC.
     - k_package and k_board on the extracted core with the clamp drawn, met
       at every corner: worst 1.19 in the package and 1.23 on the board.
   * - 32
     - A timer of 0.3 us lets the supply clamp go while the tester still holds
       250 V.
     - serious
     - The clamp's timer is 174 kohm and 8.4 pF (1.5 us), and the supply's
       power-up ramp is rated at 20 us or slower.
     - clamp_powerup_peak, clamp_powerup and clamp_rf (project) at every
       corner: worst 0.00021 mA during the 20 us ramp, 0.041 uA after the
       ramps and 0.048 uA with RF in the package.
   * - 33
     - During a zap on VCC the driver's collector-base junction sits across
       the clamp.
     - serious
     - The clamp's main device, 1600 um of sg13_hv_nmos, holds about 3 V at
       0.67 A at 105 C, and the zap testbenches print the driver's Vcb.
     - zap_driver_vcb and rfin_vcc_driver_vcb (project): 2.75 V on a zap on
       VCC and 3.10 V on RFIN against VCC, both at 105 C.
   * - 34
     - A bias that tracks temperature cannot make the rated-input rule hold,
       because slow_hot and fast_hot differ by process and supply.
     - serious
     - Open. A limit on the collector's swing relative to vcas.
     - The ruggedness work.

6. Findings on the package with ground pin groups
=================================================

The review of the package worked from the extracted core of the drawing
before the substrate moved, in copies of the landed package testbench, and
findings 40 and 41 from trial runs of the output tank and the clamp. The
findings are given in the following table, with the rows and runs that now
cover them. K is from 0.1 to 10 GHz unless a range is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - Two single 0.3 nH ground wires gave K = -0.80 at tt and -0.90 at
       fast_cold near 9 to 10 GHz, and the input side's wire alone broke K
       (0.11 at 6.7 GHz with GND_OUT ideal).
     - serious
     - GND and GND_OUT are each a group of three pads, every wire 0.3 nH and
       50 mohm, the wires of a group coupled by 0.3. The package and board
       testbenches model every wire, and the netlists keep one net a ground.
     - k_package and k_board on the extracted core at every corner: worst
       1.22 in the package and 1.27 on the board, both at fast_cold.
   * - 36
     - With the substrate on vss, 0.3 pF from VCC to vss or between the grounds
       took K back to -0.51 and -0.80 at tt even with three wires a ground,
       and the planned clamp's junctions add 1 to 2 pF of each.
     - serious
     - The substrate is vss_out: every ptap1 and every device's substrate
       terminal, in the schematics, the layout and the extraction. The input
       side's capacitors have vss on their top plate. The extracted vss metal
       over the substrate is 68.7 fF, but the turned capacitors' bottom
       plates still couple the grounds through about 170 fF at RF
       (doc/failures.rst, case 21).
     - k_package and k_board as above, and the coupling sweep of ``make
       inductance``: K in the package holds with 10 pF added from VCC to
       vss_out at tt and fast_cold (goal 5 pF reached), but only with
       0.2 pF (tt) and 0.1 pF (fast_cold) added between the grounds or from
       VCC to vss, against a goal of 0.3 pF. The clamp's junctions are on
       vss_out, where they are tolerated.
   * - 37
     - The clamp's trial assumed the 100 pF of decoupling that the layout no
       longer has.
     - moderate
     - The inverter's pull-up is 76 um, so that the main device's gate
       follows the zap's edge within about 1 ns, and VCC's first peak stays
       below the clamped plateau with no decoupling (doc/failures.rst,
       case 23).
     - vcc_zap_high and vcc_zap_low (project), which take VCC's highest and
       lowest value with its first peak: 2.91 V and -1.39 V.
   * - 38
     - In the package K fell below 1 above 10 GHz, where no row looked, and
       |S22| reached 1.13, so a reactive load at RFOUT could oscillate.
     - serious
     - The package and board testbenches sweep to 40 GHz. An RC snubber of
       25 ohm and 0.5 pF from RFOUT to vss_out damps the ground-wire
       resonance near 14 GHz and tunes the choke in place of the 0.34 pF
       capacitor from the collectors to VCC (case 22). It costs 0.57 dB of
       P1dB at slow_hot.
     - s11_wide_package, s22_wide_package, s11_wide_board and
       s22_wide_board: with the output tank in place the largest |S22| is
       0.96, at 14.5 GHz at fast_cold in the package. K to 30 GHz is recorded
       by ``make inductance``: its goal of 1 is reached only at slow_hot, and
       K is 0.25 near 15.1 GHz at fast_cold in the package.
   * - 39
     - The ground pads add 30 to 50 fF each between the grounds, which no
       budget counted.
     - serious
     - The package and board testbenches place each pin's pad, the kit's
       bondpad extracted through ``signoff extract`` (cell pad). The pad is a
       60 um octagon of TopMetal2 without lower metals, 15.8 fF against
       95 fF for the kit's default with rings down to Metal3.
     - k_package and k_board with the pads in place, and the coupling sweep
       of ``make inductance``.
   * - 40
     - A 5 nH output coil stepped the collector's load down to about 35 ohm
       and took P1dB at slow_hot to 9.38 dBm.
     - serious
     - The output tank's coil is 12 nH, and the choke is raised to 4.7 nH
       because the coil loads the DC block inductively. A smaller DC block,
       which transforms the load upward, gave slightly less P1dB at slow_hot
       (10.15 dBm at 4.5 pF against 10.21 dBm at 8.4 pF), so the DC block is
       kept.
     - p1db and pae with the tank in place: 10.24 dBm and 14.5 % at
       slow_hot. rfout_zap_high and rfout_zap_low: 2.88 V and -1.36 V.
       The DC block carries up to 14.5 V during the zap, stated in the
       datasheet against a MIM rating that was not read.
   * - 41
     - Every finger of the clamp's main device is one extracted device in
       every transient testbench, and 300 fingers took the function
       testbench from 63 to 385 s.
     - serious
     - The main device is eight fingers of 200 um with its substrate tie
       along its side, after 42 fingers of 38 um had nearly doubled the
       function testbench (doc/failures.rst, case 25).
     - CI on a clean clone: 28.5 minutes and 109 minutes of CPU on
       8 cores, with each testbench's CPU time in the README.
   * - 42
     - At fast_hot, EN falling after EN high left 8.2 mA: avalanche current
       out of the bases held the bias line up against 10 kohm.
     - serious
     - An inverter-driven nMOS clamps the bias line while EN is low.
     - iq_disable and iq_disable_mismatch.
   * - 43
     - The README and datasheet rated RFIN at -10 dBm from a record made
       before the two ground pins, below every corner's input P1dB.
     - minor
     - The maximum is withdrawn until that record is rerun.
     - top_vcb at P1dB: 1.90 V at fast_cold.
