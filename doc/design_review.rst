==============================
ribtankdriver: design review
==============================

1. Findings on the plan
=======================

The design review of the plan, held before design work started, gave the
findings in the following table. Each is listed with its failing case, its
severity, the fix or the reason for none, and the test or run that covers it
now. "Open" means that the
covering part is not built yet and stands in signoff/pending.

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
     - A 4 nH choke, resonated at 2.45 GHz by a 0.34 pF cap_cmim with the
       collector capacitance. Its DC drop and loss are in every compression run.
     - p1db and pae rows at every corner (compression bench).
   * - 2
     - CB diodes alone cannot hold the driver base above -0.8 V at -40 C.
     - serious
     - The base shunt (20 ohm rppd and 12.3 pF of cap_cmim) is the charge
       sink. Cin is 3.2 pF, so the base moves by a fraction of the pad
       voltage. One Nx = 10 CB diode takes the rest.
     - hbm_low at tt, -40 and 105 C: -0.430 V at -40 C.
   * - 3
     - The injected current is several times the estimate and a positive zap
       reaches 1.28 V with Nx = 2.
     - serious
     - Driver Nx = 8, small Cin, bench from an explicit zero state. No forward
       clamp was needed.
     - hbm_high at tt, -40 and 105 C: 0.430 V at 105 C. The bench checks the
       network into a short (0.636 A, 6.35 ns rise, 148 ns decay) and voids
       the run when it leaves the standard's window.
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
     - S21 at tt is 25.1 dB, above the 21.5 to 23 dB planned, so that slow_hot
       keeps 3.9 dB of margin (19.9 dB). fast_cold then reaches 30.2 dB, where
       K is still 72 or more on the schematic.
     - s21 at slow_hot, k at fast_cold.
   * - 8
     - Breakdown is worst at fast_hot, where avalanche is strongest.
     - moderate
     - vcas source of 270 ohm, bypassed by 5.4 pF.
     - Compression bench's peak Vcb and the top devices' net base current
       (ib_top_ua) at fast_hot and fast_cold.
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
     - Bottom DC Vce is 0.63 V at slow_cold. slow_hot is a corner of the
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
     - Separate returns meeting at the pin are a rule for the layout. The run
       with inductance in the common return is not made yet.
     - Open: ground-return and core in signoff/pending. The iq bench prints the
       output's residual after a 1 mA, 100 ps kick.
   * - 17
     - The bench grid had no point in the band, and the tank's loss was defined
       between 50 ohm ports.
     - moderate
     - The sparams bench adds an 81-point linear sweep over 2.40 to 2.48 GHz.
       The datasheet's tank loss will use the driver's input as load.
     - sparams bench. Tank loss: open (datasheet in signoff/pending).
   * - 18
     - Smaller points: the model bench's budget, and K of exactly 1 passing.
     - minor
     - The row keeps min = 1, and the datasheet will state the minimum K with
       its frequency.
     - k row. The model bench is open.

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
     - Held. The core is not drawn yet.
     - Open: core-sparams in signoff/pending, rows s11, k and delta in the
       core's configuration at every corner.
   * - 2
     - The reference and helper HBTs would sit near 1.85 V of DC Vce.
     - Held. A diode-connected npn13G2 now sits between the IREF node and the
       reference's collector, and a 3 kohm rppd in the helper's collector.
       The vcas sink has a 280 ohm dropping resistor for the same reason.
       The highest bias Vce is 1.48 V (fast_cold).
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
``signoff run signoff/ribtankdriver.toml`` on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Gate
     - Corner
     - Result
   * - hbm, +1 kV
     - tt, -40 C
     - driver base at most 0.430 V (limit 1.2 V)
   * - hbm, -1 kV
     - tt, -40 C
     - driver base at least -0.430 V (limit -0.8 V)
   * - compression
     - slow_cold
     - P1dB 12.63 dBm, PAE 23.6 %
   * - compression
     - slow_hot
     - P1dB 11.32 dBm, PAE 18.8 %

Both gates were met at the first attempt, so doc/attempts holds no record.
