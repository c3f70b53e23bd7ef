=====================================================
ribtankdriver: attempts at K in the package and board
=====================================================

The rows k_package and k_board hold Rollett K at or above 1 from 0.1 to
10 GHz under the package and board conditions of README section 2, at every
corner on the extracted core. The first three designs, with one bond wire a
ground pin, missed (sections 1 and 2). With three wires a ground, the
substrate on vss_out and an output snubber, the seventh meets both rows at
every corner (sections 3 and 4), together with s21_package, s11_package,
s21_board, s11_board and the largest |S11| and |S22| to 30 GHz.

1. Attempts
-----------

The three attempts are given in the following table. "Schematic" figures come
from ``signoff sim --schematic --samples 0`` of the sparams_package and
sparams_board testbenches, and "extracted" figures from the same testbenches
on the core extracted from its layout (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 6 40 40

   * - No.
     - Design
     - Result
   * - 1
     - Two ground pins as planned: the input tank, driver, bias and enable
       clamp on vss, the output cells, their bypasses and snubbers, the
       100 pF decoupling and the vccf filter on vss_out. No other change.
     - Schematic: K = -1.36 at 2.0 GHz in the package at fast_cold, -0.21 at
       3.8 GHz on the board at fast_cold, 0.94 at 2.5 GHz in the package at
       tt. |S22| was 0.96 from 1 to 4 GHz and S21 spanned 20.4 to 30.7 dB
       (doc/failures.rst, case 17).
   * - 2
     - Attempt 1 with a 1.5 kohm shunt feedback around the output stage and a
       driver whose gain is set by rppd (doc/failures.rst, cases 17 and 18),
       drawn with the 100 pF decoupling array.
     - Schematic: K at least 2.5 in the package and 1.21 on the board. The
       drawn core then extracted 0.67 pF between vss_out and vss, mostly the
       array's plates over the substrate. With that capacitance added to the
       schematic, K was about -1 near 8 GHz in the package and on the board at
       every corner (doc/failures.rst, case 19).
   * - 3
     - Attempt 2 without the decoupling array and with 12 um ballasts, drawn.
     - Extracted: 250 fF between vss and vss_out. K is -0.90 at 10 GHz in the
       package and -0.91 on the board at fast_cold, the worst corners, and is
       met below about 9 GHz. The worst figures of every corner are in README
       section 6.

2. Analysis
-----------

The two ground bond wires (0.3 nH each) and the on-chip capacitance between
vss and vss_out form a loop that resonates near 1/(2 pi sqrt(0.6 nH C)).
Below that frequency vss_out is an inductive, high impedance seen from the
paddle, and the output stage, whose top bases are bypassed to vss_out, turns
active: |S22| reaches 1.18 at 10 GHz at tt in attempt 3. Near the resonance
the loop also couples RFOUT to RFIN at about -9 dB with the transistors off.
The following what-if runs on the extracted netlist of attempt 3 locate the
cause.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Change to the extracted netlist of attempt 3
     - Worst K in the package and on the board, four corners
   * - none
     - -0.91 (fast_cold, 10 GHz)
   * - direct capacitance between vss and vss_out halved (120 fF)
     - -0.88 (fast_cold, 10 GHz)
   * - that capacitance removed
     - 0.83 (fast_cold, 4.5 GHz, board)
   * - removed, and snubber capacitors of 180 fF (11 um)
     - 1.08 (slow_cold, 10 GHz)
   * - 30 fF across the feedback resistor doubled to 60 fF
     - -0.78 (fast_cold, 10 GHz)
   * - a 150 ohm and 0.3 pF shunt at the driver's collector
     - -0.86 (fast_cold, 10 GHz)

With the extracted capacitance between vss and vss_out set by hand in the
netlist of attempt 3, K in the package at tt is 1.06 at 0 fF, 0.82 at 50 fF,
-0.52 at 100 fF, -0.70 at 150 fF and -0.80 as drawn (250 fF).

Most of the 250 fF is the plates of the capacitors that must return to
vss_out. Extractions of the core with one part left out give the shares: the vccf
filter (24.6 pF) 144 fF, the vcas bypass 18 fF, and the output cells' plane
with the top-base bypasses, snubbers and ballast ends 88 fF. Returning the vccf filter to vss instead moves
the failure to 1.2 GHz (K = 0.11 in the package at fast_cold, schematic).
Lowering the gain out of band does not help, because the loop couples the
ports passively. The rows need the coupling between the grounds below about
50 fF together with more damping at the top collectors, or an on-chip link
between the grounds that finding 31 of the design review rules out. The
runs of this section were made on copies outside the project and are not
part of CI.

3. Three wires a ground and the substrate on GND_OUT
----------------------------------------------------

Each ground pin then became a group of three pads, each with its own 0.3 nH
and 50 mohm wire, the wires of a group coupled by 0.3, and every pad's
capacitance to the substrate entered the package and board testbenches from
the kit's bondpad as extracted (README section 2). The substrate moved to
vss_out, and the input side's capacitors were turned so that vss is their
top plate. The following attempts were run on the extracted core with
``signoff sim`` of the sparams_package and sparams_board testbenches, swept
to 40 GHz. K is from 0.1 to 10 GHz, the rows' range, and |S22| is the
largest above 5 GHz.

.. list-table::
   :header-rows: 1
   :widths: 6 40 40

   * - No.
     - Design
     - Result
   * - 4
     - Attempt 3 with three wires a ground and 80 um pads of TopMetal2 alone
       (25.4 fF each), the substrate still on vss.
     - K = 1.03 at 10 GHz in the package at tt, and |S22| = 1.07 at 11.9 GHz.
   * - 5
     - Attempt 4 with the substrate on vss_out and the input side's
       capacitors turned: 68.7 fF of vss metal over the substrate.
     - K = 0.96 in the package and 0.99 on the board at fast_cold, both at
       10 GHz, and |S22| = 1.14 at 13.8 GHz. K is met at the other four
       corners (1.04 to 1.29 in the package).
   * - 6
     - Attempt 5 with an output snubber of 25 ohm and 0.5 pF from RFOUT to
       vss_out, drawn, in place of the choke's 0.34 pF tuning capacitor.
     - K = 1.14 in the package and 1.18 on the board at fast_cold, |S22| =
       0.97 at 14.5 GHz. P1dB at slow_hot 10.44 dBm, against 11.01 dBm
       before.
   * - 7
     - Attempt 6 with 60 um pads (15.8 fF each).
     - K = 1.22 in the package and 1.27 on the board at fast_cold, the worst
       corner, and |S22| = 0.94 at 14.8 GHz. Both K rows and the four
       reflection rows are met at every corner.

4. Analysis of the last attempts
--------------------------------

With the substrate on vss_out the vss metal over the substrate is small, but
the turned capacitors' bottom plates couple their signal nodes to vss_out,
and the capacitors hold those nodes at vss at RF, so the core still couples
the grounds through about 264 fF above a few GHz (doc/layout.rst, section
1). Together with the GND pads this resonates with the two wire groups near
14 GHz, where the ports couple through the grounds: at fast_cold S12 rises
from -41 dB at 5 GHz to -7 dB at 14 GHz while S21 falls to 1.3 dB, and K
below 10 GHz is the tail of that resonance. The following what-if runs were
made on copies of the extracted netlist of attempt 5 with 80 um pads, at
fast_cold in the package, outside the project. P1dB is from the compression
testbench at slow_hot on the same copies.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14

   * - Change to the extracted netlist of attempt 5
     - K to 10 GHz
     - \|S22\| above 5 GHz
     - P1dB at slow_hot (dBm)
   * - none
     - 0.96
     - 1.14
     -
   * - RFOUT snubber 50 ohm and 0.3 pF, tuning capacitor kept
     - 1.07
     - 0.99
     -
   * - RFOUT snubber 30 ohm and 0.25 pF, tuning capacitor kept
     - 0.97
     - 1.00
     -
   * - RFOUT and collector snubbers, each 50 ohm and 0.3 pF, tuning capacitor kept
     - 1.13
     - 0.92
     -
   * - RFOUT snubber 50 ohm and 0.3 pF, and 50 ohm and 0.3 pF from RFIN to vss
     - 1.01
     - 0.91
     -
   * - tuning capacitor removed, RFOUT snubber 50 ohm and 0.3 pF
     - 1.29
     - 1.02
     -
   * - tuning capacitor removed, RFOUT and collector snubbers of 50 ohm and 0.3 pF
     - 1.31
     - 0.93
     - 10.34
   * - tuning capacitor removed, RFOUT snubber 50 ohm and 0.4 pF
     - 1.35
     - 0.99
     - 10.64
   * - tuning capacitor removed, RFOUT snubber 30 ohm and 0.4 pF
     - 1.25
     - 0.98
     - 10.84
   * - tuning capacitor removed, RFOUT snubber 25 ohm and 0.5 pF (drawn as attempt 6)
     - 1.26
     - 0.95
     - 10.74
   * - RFOUT snubber 50 ohm and 0.3 pF with the turned plates' coupling to vss_out removed
     - 1.39
     - 0.83
     -

The tuning capacitor from the collectors to VCC couples the collectors to
the supply's bond wire, and removing it raised K below 10 GHz by about 0.2,
while the snubber's own capacitance takes over its tuning. A snubber at the
input lowers K. The snubber costs more P1dB drawn (10.44 dBm) than on the
copy, and retuning the choke (3.4 and 3.7 nH) recovered less than 0.02 dB.
