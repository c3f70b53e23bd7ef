=====================================================
ribtankdriver: attempts at K in the package and board
=====================================================

The rows k_package and k_board hold Rollett K at or above 1 from 0.1 to
10 GHz under the package and board conditions of README section 2, at every
corner on the extracted core. Three designs were tried and recorded. Each
missed, so both rows stand in signoff/pending with the best figure. The rows
s21_package, s11_package, s21_board and s11_board are met.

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
