==================================================
ribtankdriver: 2.45 GHz PA driver with tank input
==================================================

1. Description
==============

ribtankdriver is a two-stage power-amplifier driver for 2.45 GHz in IHP
SG13G2. It delivers at least 10 dBm of output P1dB into 50 ohm from -40 to
105 C on a 2.3 to 2.7 V supply. A common-emitter npn13G2 driver feeds a
cascode output stage of four ballasted npn13G2 cells, whose top bases are
bypassed cell by cell and whose gain and output resistance are set by shunt
feedback. The RF input is protected against a +/-1 kV
human-body-model discharge by an L-C tank, a shunt coil to ground and a
series cap_cmim, which is also the input match. A current mirror sets both
stages from a 200 uA reference, and EN switches the mirror and, while low,
clamps its bias line to GND_OUT. The EN pin has a
clamp of an rsil resistor and collector-base diodes to both rails. The input
side and the output side return to their own ground pins, GND and GND_OUT,
each a group of three pads, and an RC snubber at RFOUT keeps the amplifier
stable with the bond wires of a QFN package. VCC is protected by an
edge-triggered supply clamp to GND_OUT, and RFOUT by an output tank whose
shunt coil carries a discharge to GND_OUT, with the on-chip DC block as its
series element.

The core (both stages, the bias, the enable clamp, the supply network and
the supply clamp) is drawn in the PDK. Every transistor figure from section 5
on is from its extracted layout (capacitance only), with the input tank's
coil, the 4.7 nH output choke and the 12 nH output tank coil as lumped coils
with a Q of 10 at 2.45 GHz, and the model's figures of
section 11 are marked as the model's. Each table names the run that made it.
The IP has no logic, because EN is a static level.

2. Pins
=======

The amplifier has the seven pins given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 12 40

   * - Pin
     - Kind
     - Function
   * - RFIN
     - RF input
     - 50 ohm input, DC grounded through the tank's shunt coil, HBM zap pin
   * - RFOUT
     - RF output
     - 50 ohm output, DC blocked by 8.4 pF
   * - VCC
     - supply
     - 2.3 to 2.7 V for both stages, the bias and the clamp
   * - GND
     - ground
     - input tank, driver, bias and enable clamp, three pads, named vss in
       every netlist
   * - GND_OUT
     - ground
     - output stage, supply filter and substrate, three pads, named vss_out
       in every netlist
   * - EN
     - input
     - static level, high (VCC) enables the amplifier, low (0 V) turns it
       off, from the on state too
   * - IREF
     - input
     - 200 uA into the pin from a reference with 2.0 V of compliance

No device joins GND and GND_OUT on chip, and the substrate is tied to
GND_OUT alone. The two pins must be joined on the package's paddle, and a
discharge treats them as one ground pin group. Each ground pin is a group of
three pads, each bonded to the paddle by its own wire, in the order GND1,
GND2, GND3, GND_OUT1, GND_OUT2, GND_OUT3 along one die edge. Every pad is the
kit's bondpad, a 60 um octagon of TopMetal2 without lower metals, whose
extracted capacitance to the substrate is 15.8 fF. The figures of sections 4
and 5 under the package and board conditions assume this pad.

3. Absolute maximum ratings
===========================

The ratings in the following table are the limits over which the design was
simulated. No run went beyond them, except at RFIN, which the compression
testbench steps to +6 dBm.

.. list-table::
   :header-rows: 1
   :widths: 22 16 50

   * - Parameter
     - Rating
     - Basis
   * - RFIN available power
     - not stated
     - Not stated for the current circuit, because doc/rated_input.rst was
       made before the two ground pins and was not rerun. At P1dB, reached at
       -7.4 to -5.7 dBm available, the top devices' peak Vcb stays at or below
       1.90 V (top_vcb), under the 2.12 V bound.
   * - RFIN human-body model
     - +/-1 kV
     - Driver base held within -0.8 to +1.2 V at -40 and 105 C, unpowered,
       against the ground pins and against VCC (section 8).
   * - VCC human-body model
     - +/-1 kV
     - VCC held within -2.0 to +3.6 V and the driver's Vcb to 3.6 V by the
       supply clamp at -40 and 105 C, unpowered (section 8).
   * - RFOUT human-body model
     - +/-1 kV
     - Top collectors held within -2.0 to +3.6 V against GND_OUT, against the
       ground pins and against VCC, at -40 and 105 C, unpowered (section 8).
       The DC block then carries up to about 14.5 V. The MIM capacitor's
       rating is in the kit's process specification, which no tool here
       reads, so the rating was not checked against that figure.
   * - VCC
     - 2.7 V
     - Highest supply of the corners.
   * - VCC ramp
     - 20 us or slower from 0 to 2.7 V
     - A faster ramp fires the supply clamp while it lasts (section 8).
   * - EN
     - 0 V to VCC
     - The clamp's diodes conduct outside this range, through 200 ohm.
   * - Temperature
     - -40 to 105 C
     - Temperatures of the corners.

4. Operating conditions
=======================

The amplifier is specified under the conditions of the following table.
Every testbench drives RFIN from a 50 ohm source and loads RFOUT with 50 ohm,
and feeds IREF from a 200 uA source whose current rolls off above 2.0 V on
the pin, with 1 Mohm beside it.

.. list-table::
   :header-rows: 1
   :widths: 26 26 40

   * - Parameter
     - Condition
     - Note
   * - VCC
     - 2.3 to 2.7 V
     - slow corners at 2.3 V, fast corners at 2.7 V, tt at 2.5 V
   * - VCC power-up
     - ramp of 20 us or slower
     - the supply clamp stays below 1 mA (section 8)
   * - Temperature
     - -40 to 105 C
     -
   * - IREF
     - 200 uA at up to 2.0 V
     - the pin voltage is held by the project's row iref_pin (section 5)
   * - EN
     - 0 V or VCC
     - static, intermediate levels were not simulated
   * - Frequency
     - 2.40 to 2.48 GHz
     - P1dB and gain at 2.45 GHz
   * - Source and load
     - 50 ohm
     -

The amplifier is specified in a QFN package with an exposed paddle, under
the two conditions of the following table. The project's package rows are
judged under the first and its board rows under the second.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Condition
     - VCC
     - GND and GND_OUT
     - RF source and load, supply, IREF
   * - package
     - from the supply through 1 nH
     - three pads each, every wire 0.3 nH and 50 mohm to the paddle, the
       wires of a group coupled by 0.3
     - returned to the paddle
   * - board
     - as the package
     - as the package, with GND3 and GND_OUT1 coupled by 0.1
     - RF ports on the board ground, 10 pH from the paddle; supply and IREF
       on the paddle

Under both conditions every pad's capacitance to the substrate is in the
testbench. K from 0.1 to 10 GHz, S21, S11 and the largest |S11| and |S22|
from 0.1 to 30 GHz are met at every corner (section 5).

5. Electrical characteristics
=============================

.. begin generated: electrical

.. generated by tools/results_table.py from the values.csv of each run

The following table was made by ``signoff run signoff/ribtankdriver.toml`` and ``signoff run signoff/core.toml``,
both from one ``make test``. Worst is the worst value over the row's corners,
samples and conditions, and the Netlist column is read from each run's list of
cells. Rows marked (project) are the project's own, not the specification's.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - Worst
     - Where
     - Netlist
     - Run
   * - s21
     - sparams.s21_db
     - ≥ 16 dB
     - 19.81
     - 17.28
     - slow_hot
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - s11
     - sparams.s11_max_db
     - ≤ -8 dB
     - -32.51
     - -22.05
     - slow_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - k
     - sparams.k_min
     - ≥ 1
     - 124
     - 108.8
     - fast_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - delta
     - sparams.delta_max
     - ≤ 1
     - 0.4653
     - 0.4947
     - slow_hot
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - p1db
     - compression.p1db_dbm
     - ≥ 10 dBm
     - 12.31
     - 10.24
     - slow_hot
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - pae
     - compression.pae_pct
     - ≥ 10 %
     - 19.09
     - 14.51
     - slow_hot
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - hbm_high
     - hbm.vbase_max_v
     - ≤ 1.2 V
     - –
     - 0.4302
     - tt temp=105
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - hbm_low
     - hbm.vbase_min_v
     - ≥ -0.8 V
     - –
     - -0.4297
     - tt temp=-40
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - iq
     - iq.iq_ma
     - ≤ 60 mA
     - 32.5
     - 32.5
     - tt
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - iq_mismatch
     - iq.iq_ma
     - ≤ 60 mA
     - –
     - 33.83
     - tt sample 9
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - function_tt
     - function.gain_db
     - ≥ 16 dB
     - 19.76
     - 19.76
     - tt
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - function
     - function.gain_db
     - ≥ 16 dB
     - 19.76
     - 17.22
     - slow_hot
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - model
     - model.p1db_error_db
     - ≤ 0.5 dB
     - 0.194
     - 0.245
     - slow_hot
     - model against the extracted core
     - signoff run signoff/ribtankdriver.toml
   * - p1db_model
     - model.p1db_dbm
     - ≥ 10 dBm
     - 12.51
     - 10.5
     - slow_hot
     - model fitted to the extracted core
     - signoff run signoff/ribtankdriver.toml
   * - en_leak
     - enleak.leak_ua
     - ≤ 1 uA (stretch)
     - –
     - 2.207e-05
     - fast_cold temp=105 vdd=2.7
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - oip3
     - twotone.oip3_dbm
     - ≥ 19 dBm (stretch)
     - 24.43
     - 24.43
     - tt
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - iq_off (project)
     - offstate.iq_off_ua
     - ≤ 10 uA
     - 0.2507
     - 0.6981
     - slow_hot
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - iq_disable (project)
     - disable.iq_disable_ua
     - ≤ 10 uA
     - 0.2518
     - 0.6996
     - slow_hot
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - iq_disable_mismatch (project)
     - disable.iq_disable_ua
     - ≤ 10 uA
     - –
     - 0.2612
     - fast_hot sample 2
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - bias_vce (project)
     - iq.bias_vce_max_v
     - ≤ 1.6 V
     - 1.053
     - 1.443
     - fast_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - iref_pin (project)
     - iq.iref_pin_v
     - ≤ 2 V
     - 1.785
     - 1.902
     - slow_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - k_wide (project)
     - sparams.k_wide_min
     - ≥ 1
     - 124
     - 108.8
     - fast_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - k_package (project)
     - sparams_package.k_min
     - ≥ 1
     - 1.476
     - 1.187
     - fast_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - s21_package (project)
     - sparams_package.s21_db
     - ≥ 16 dB
     - 19.95
     - 17.12
     - slow_hot
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - s11_package (project)
     - sparams_package.s11_max_db
     - ≤ -8 dB
     - -23.92
     - -19.16
     - slow_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - k_board (project)
     - sparams_board.k_min
     - ≥ 1
     - 1.56
     - 1.233
     - fast_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - s21_board (project)
     - sparams_board.s21_db
     - ≥ 16 dB
     - 19.91
     - 17.11
     - slow_hot
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - s11_board (project)
     - sparams_board.s11_max_db
     - ≤ -8 dB
     - -26.62
     - -20.42
     - slow_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - s11_wide_package (project)
     - sparams_package.s11_wide_max
     - ≤ 1
     - 0.8507
     - 0.8508
     - fast_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - s22_wide_package (project)
     - sparams_package.s22_wide_max
     - ≤ 1
     - 0.76
     - 0.9559
     - fast_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - s11_wide_board (project)
     - sparams_board.s11_wide_max
     - ≤ 1
     - 0.8507
     - 0.8508
     - fast_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - s22_wide_board (project)
     - sparams_board.s22_wide_max
     - ≤ 1
     - 0.7428
     - 0.9413
     - fast_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - cell_sharing (project)
     - iq.cell_share_max
     - ≤ 1.1
     - –
     - 1.053
     - tt sample 18
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - top_vcb (project)
     - compression.top_vcb_pk_v
     - ≤ 2.12 V
     - 1.792
     - 1.897
     - fast_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - vcas_ripple (project)
     - compression.vcas_pp_v
     - ≤ 0.1 V
     - 0.03599
     - 0.08477
     - fast_cold
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - vcc_zap_high (project)
     - hbm_vcc.vcc_max_v
     - ≤ 3.6 V
     - –
     - 2.91
     - tt temp=105
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - vcc_zap_low (project)
     - hbm_vcc.vcc_min_v
     - ≥ -2 V
     - –
     - -1.39
     - tt temp=-40
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - zap_driver_vcb (project)
     - hbm_vcc.driver_vcb_max_v
     - ≤ 3.6 V
     - –
     - 2.752
     - tt temp=105
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - rfin_vcc_driver_vcb (project)
     - hbm_rfin_vcc.driver_vcb_max_v
     - ≤ 3.6 V
     - –
     - 3.102
     - tt temp=105
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - rfin_vcc_high (project)
     - hbm_rfin_vcc.vbase_max_v
     - ≤ 1.2 V
     - –
     - 0.3478
     - tt temp=105
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - rfin_vcc_low (project)
     - hbm_rfin_vcc.vbase_min_v
     - ≥ -0.8 V
     - –
     - -0.3397
     - tt temp=-40
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - clamp_powerup_peak (project)
     - powerup.clamp_peak_ma
     - ≤ 1 mA
     - –
     - 0.0002136
     - fast_hot vdd=2.7
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - clamp_powerup (project)
     - powerup.clamp_end_ua
     - ≤ 1 uA
     - –
     - 0.04114
     - fast_hot vdd=2.7
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - clamp_powerup_fast (project)
     - powerup_fast.clamp_end_ua
     - ≤ 1 uA
     - –
     - 0.04114
     - fast_hot vdd=2.7
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - clamp_rf (project)
     - rf_package.clamp_ua
     - ≤ 10 uA
     - 7.798e-05
     - 0.04817
     - fast_hot
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - rfout_zap_high (project)
     - hbm_rfout.coll_max_v
     - ≤ 3.6 V
     - –
     - 2.883
     - tt temp=105
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - rfout_zap_low (project)
     - hbm_rfout.coll_min_v
     - ≥ -2 V
     - –
     - -1.362
     - tt temp=-40
     - extracted core
     - signoff run signoff/ribtankdriver.toml
   * - s21
     - sparams.s21_db
     - ≥ 16 dB
     - 19.81
     - 17.28
     - slow_hot
     - extracted core
     - signoff run signoff/core.toml

.. end generated: electrical

.. begin generated: stability

.. generated by tools/datasheet.py from the runs in build/datasheet, do not edit by hand

The following table gives the least Rollett K and the largest magnitude of delta from
0.1 to 10 GHz, and the least K and the largest \|S11\| and \|S22\| from 0.1 to 30 GHz,
with ideal grounds and under the package and board conditions of section 4. The figures
were made by ``signoff run signoff/ribtankdriver.toml`` (``make test``) at each corner,
on the extracted core.

.. list-table::
   :header-rows: 1

   * - Condition
     - Corner
     - K least
     - at (GHz)
     - delta largest
     - K least to 30 GHz
     - at (GHz)
     - \|S11\| largest
     - \|S22\| largest
   * - ideal grounds
     - tt
     - 124
     - 4.22
     - 0.465
     - 124
     - 4.22
     - 0.851
     - 0.790
   * - ideal grounds
     - slow_cold
     - 112.6
     - 3.98
     - 0.473
     - 112.6
     - 3.98
     - 0.851
     - 0.802
   * - ideal grounds
     - slow_hot
     - 143.3
     - 3.55
     - 0.495
     - 143.3
     - 3.55
     - 0.851
     - 0.754
   * - ideal grounds
     - fast_cold
     - 108.8
     - 5.62
     - 0.442
     - 108.8
     - 5.62
     - 0.851
     - 0.829
   * - ideal grounds
     - fast_hot
     - 141.6
     - 4.47
     - 0.459
     - 141.6
     - 4.47
     - 0.851
     - 0.782
   * - package
     - tt
     - 1.476
     - 10
     - 0.479
     - 0.8593
     - 15.1
     - 0.851
     - 0.760
   * - package
     - slow_cold
     - 1.476
     - 10
     - 0.489
     - 0.9439
     - 14.8
     - 0.851
     - 0.747
   * - package
     - slow_hot
     - 1.96
     - 10
     - 0.485
     - 1.336
     - 13.2
     - 0.851
     - 0.646
   * - package
     - fast_cold
     - 1.187
     - 10
     - 0.510
     - 0.2475
     - 15.5
     - 0.851
     - 0.956
   * - package
     - fast_hot
     - 1.506
     - 10
     - 0.470
     - 0.7908
     - 15.5
     - 0.851
     - 0.771
   * - board
     - tt
     - 1.56
     - 10
     - 0.478
     - 0.8681
     - 15.1
     - 0.851
     - 0.743
   * - board
     - slow_cold
     - 1.561
     - 10
     - 0.488
     - 0.9477
     - 14.8
     - 0.851
     - 0.729
   * - board
     - slow_hot
     - 2.107
     - 10
     - 0.484
     - 1.32
     - 13.5
     - 0.851
     - 0.627
   * - board
     - fast_cold
     - 1.233
     - 10
     - 0.508
     - 0.2806
     - 15.5
     - 0.851
     - 0.941
   * - board
     - fast_hot
     - 1.596
     - 10
     - 0.469
     - 0.804
     - 15.5
     - 0.851
     - 0.754

.. end generated: stability

The corners are given in the following table. res, cap and hbt select the
PDK's resistor, capacitor and HBT corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VCC (V)
     - Temperature (C)
     - res, cap, hbt
   * - tt
     - tt
     - 2.5
     - 27
     - typical
   * - slow_cold
     - ss
     - 2.3
     - -40
     - wcs
   * - slow_hot
     - ss
     - 2.3
     - 105
     - wcs
   * - fast_cold
     - ff
     - 2.7
     - -40
     - bcs
   * - fast_hot
     - ff
     - 2.7
     - 105
     - bcs

6. Input tank
=============

The tank is a 2.6 nH shunt coil from RFIN to GND and a 3.2 pF series
cap_cmim from RFIN to the driver base. Its insertion loss is given as its
dissipative loss with the driver's input as its load. The mismatch at RFIN is
not part of it, and is given by S11 in section 5.

.. begin generated: tank_loss

.. generated by tools/datasheet.py from the runs in build/datasheet, do not edit by hand

The tank loss is the power that enters the input tank over the power that the tank
delivers into the driver's input, at 2.45 GHz with the driver biased, enabled and loaded
by 50 ohm, so it counts only what the tank dissipates. The driver's input impedance is
the load that the tank sees. The figures were made by
``signoff sim datasheet/datasheet.toml tankloss --corner CORNER`` at each corner, on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCC (V)
     - Temperature (C)
     - Tank loss (dB)
     - Re Zin (ohm)
     - Im Zin (ohm)
   * - tt
     - 2.5
     - 27
     - 0.564
     - 19.52
     - -5.75
   * - slow_cold
     - 2.3
     - -40
     - 0.503
     - 21.05
     - -5.39
   * - slow_hot
     - 2.3
     - 105
     - 0.506
     - 20.36
     - -5.43
   * - fast_cold
     - 2.7
     - -40
     - 0.646
     - 18.65
     - -6.18
   * - fast_hot
     - 2.7
     - 105
     - 0.656
     - 17.97
     - -6.21

.. end generated: tank_loss

7. Device stress at P1dB
========================

The peak Vce and Vcb of each HBT were taken at the power step nearest P1dB
of the compression testbench at 2.7 V. The top devices' Vce goes past the
1.6 V rating of npn13G2, which the cascode allows because their bases are at
RF ground, so Vcb sets the stress. The project's row top_vcb holds their peak
Vcb under 2.12 V at every corner, the avalanche bound at 105 C
(doc/avalanche.rst).

.. begin generated: hbt_stress

.. generated by tools/datasheet.py from the runs in build/datasheet, do not edit by hand

The following table gives the collector voltages of every HBT at the power step nearest
the output P1dB (13.2 dBm at fast_cold and 12.3 dBm at fast_hot), at 2.7 V. Vce DC is
the mean over the step, and the peaks are the highest instantaneous values within it.
The figures were made by ``signoff run signoff/ribtankdriver.toml`` (``make test``) at
fast_cold and fast_hot, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Device
     - fast_cold Vce DC (V)
     - fast_cold Vce peak (V)
     - fast_cold Vcb peak (V)
     - fast_hot Vce DC (V)
     - fast_hot Vce peak (V)
     - fast_hot Vcb peak (V)
   * - drv
     - 1.541
     - 1.865
     - 1.005
     - 1.286
     - 1.642
     - 0.905
   * - bottom1
     - 1.125
     - 1.345
     - 0.559
     - 1.173
     - 1.424
     - 0.772
   * - bottom2
     - 1.125
     - 1.345
     - 0.559
     - 1.173
     - 1.424
     - 0.772
   * - bottom3
     - 1.125
     - 1.345
     - 0.559
     - 1.173
     - 1.424
     - 0.772
   * - bottom4
     - 1.125
     - 1.345
     - 0.559
     - 1.173
     - 1.424
     - 0.772
   * - top1
     - 1.262
     - 2.700
     - 1.897
     - 1.191
     - 2.353
     - 1.689
   * - top2
     - 1.262
     - 2.700
     - 1.897
     - 1.191
     - 2.353
     - 1.689
   * - top3
     - 1.262
     - 2.700
     - 1.897
     - 1.191
     - 2.353
     - 1.689
   * - top4
     - 1.262
     - 2.700
     - 1.897
     - 1.191
     - 2.353
     - 1.689

.. end generated: hbt_stress

8. ESD
======

Every zap discharges 100 pF charged to +1 kV and to -1 kV through 1500 ohm
with 7.5 uH in series and 1 pF and 10 pF strays into a pin of the unpowered
amplifier, from a zero state. GND and GND_OUT reach the paddle through their
own three bond wires each, as in the package, because no device joins them
on chip. The paddle is grounded unless the zap is against VCC, and every pin
that the zap does not name is open. On RFIN the input tank's shunt coil
carries the discharge to GND, and the driver base must stay within -0.8 to
+1.2 V.

.. begin generated: hbm

.. generated by tools/datasheet.py from the runs in build/datasheet, do not edit by hand

The following table gives the driver base voltage during a +1 kV and a -1 kV HBM
discharge on RFIN with the part unpowered, and the current of the same network into a
short, which checks the waveform against the standard. The figures were made by
``signoff run signoff/ribtankdriver.toml`` (``make test``), whose hbm rows run at -40
and 105 C at typical process, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Base highest (V)
     - Base lowest (V)
     - Peak current (A)
     - Rise time (ns)
     - Decay time (ns)
   * - -40
     - 0.430
     - -0.430
     - 0.636
     - 6.35
     - 148.1
   * - 105
     - 0.430
     - -0.427
     - 0.636
     - 6.35
     - 148.1

.. end generated: hbm

.. image:: img/hbm.png
   :alt: Driver base voltage during +/-1 kV HBM zaps at -40 and 105 C

8.1 Supply clamp and output tank
--------------------------------

A zap on VCC is held by the supply clamp, from VCC to GND_OUT. An RC timer of
174 kohm and 8.4 pF (1.5 us) lags the discharge's edge, and one sg13_hv
inverter then drives an sg13_hv_nmos of 1600 um onto VCC. The timer holds
the clamp on until the tester's charge is spent, and a ramp of 20 us or
slower leaves the timer too little lag to trip the inverter. Six npn13G2
collector-base diodes and the main device's drain junction carry a negative
zap from GND_OUT up to VCC. During a zap on VCC the driver's collector-base
junction sits across the clamp, because the vccf filter follows VCC and the
base shunt holds the base at GND, so the driver's Vcb is held too. A zap on
RFIN against VCC crosses the driver and the input tank to GND, the paddle and
the clamp. A zap on RFOUT is carried by the 12 nH output tank coil to GND_OUT,
and against VCC on through the clamp, while the DC block carries the pad's
voltage.

.. begin generated: zaps

.. generated by tools/datasheet.py from the runs in build/datasheet, do not edit by hand

The following table gives every zap of the part, unpowered and from a zero state, each
at +1 kV and -1 kV through the standard network, with the two ground pins joined on the
paddle through their bond wires. The collectors are taken against GND_OUT. The last
three columns are the same network into a short, which checks the waveform against the
standard. The figures were made by ``signoff run signoff/ribtankdriver.toml``
(``make test``), whose zap rows run at -40 and 105 C at typical process, on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Zap
     - Temperature (C)
     - Figures, both polarities
     - Peak current (A)
     - Rise time (ns)
     - Decay time (ns)
   * - VCC against the ground pins
     - -40
     - VCC highest 2.59 V, VCC lowest -1.39 V, driver Vcb highest 2.47 V
     - 0.636
     - 6.35
     - 148.1
   * - VCC against the ground pins
     - 105
     - VCC highest 2.91 V, VCC lowest -1.36 V, driver Vcb highest 2.75 V
     - 0.636
     - 6.35
     - 148.1
   * - RFIN against VCC, ground pins open
     - -40
     - base highest 0.34 V, base lowest -0.34 V, driver Vcb highest 2.82 V
     - 0.636
     - 6.35
     - 148.1
   * - RFIN against VCC, ground pins open
     - 105
     - base highest 0.35 V, base lowest -0.31 V, driver Vcb highest 3.10 V
     - 0.636
     - 6.35
     - 148.1
   * - RFOUT against the ground pins and against VCC
     - -40
     - collectors highest 2.57 V, collectors lowest -1.36 V, DC block highest 14.16 V
     - 0.636
     - 6.35
     - 148.1
   * - RFOUT against the ground pins and against VCC
     - 105
     - collectors highest 2.88 V, collectors lowest -1.32 V, DC block highest 14.48 V
     - 0.636
     - 6.35
     - 148.1

.. end generated: zaps

.. image:: img/zaps.png
   :alt: VCC, driver base and top collectors during +/-1 kV HBM zaps at 105 C

The clamp must stay off in operation and after power-up, and it never holds
itself on, because a single inverter has no feedback.

.. begin generated: clamp

.. generated by tools/datasheet.py from the runs in build/datasheet, do not edit by hand

The following table gives the supply clamp's current while VCC ramps from 0 to 2.7 V in
20 us with EN high, its current 20 us after that ramp and after a 1 us ramp, which fires
it, the supply current after the 20 us ramp, and the clamp's mean current and the
peak-to-peak voltage on the VCC pad with 2.45 GHz at -10 dBm available under the package
condition. The figures were made by ``signoff run signoff/ribtankdriver.toml``
(``make test``) at each corner, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Clamp peak, 20 us ramp (uA)
     - Clamp after 20 us ramp (nA)
     - Clamp after 1 us ramp (nA)
     - Supply current (mA)
     - Clamp with RF (nA)
     - VCC ripple (V)
   * - tt
     - 27
     - 0.00132
     - 0.0633
     - 0.0633
     - 32.8
     - 0.078
     - 0.286
   * - slow_cold
     - -40
     - 3.68e-06
     - 9.65e-05
     - 9.65e-05
     - 31.8
     - 9.38e-05
     - 0.278
   * - slow_hot
     - 105
     - 0.0345
     - 2.34
     - 2.34
     - 30.1
     - 2.43
     - 0.238
   * - fast_cold
     - -40
     - 5.96e-05
     - 0.00623
     - 0.00623
     - 34.1
     - 0.00686
     - 0.329
   * - fast_hot
     - 105
     - 0.214
     - 41.1
     - 41.1
     - 33.9
     - 48.2
     - 0.279

.. end generated: clamp

9. Enable and off state
=======================

The function testbench raises EN with a 1 ns edge through 1 kohm while the
carrier is applied, and takes the output power in windows of four carrier
cycles.

.. begin generated: enable

.. generated by tools/datasheet.py from the runs in build/datasheet, do not edit by hand

EN rises at 20 ns with -20 dBm available at 2.45 GHz. The gain after EN is that of the
settled output envelope, the gain with EN low is taken over the last four cycles before
the edge, and the settling time runs from the edge until the envelope stays within 0.5
dB of its final value. The figures were made by
``signoff run signoff/ribtankdriver.toml`` (``make test``) at each corner, on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCC (V)
     - Temperature (C)
     - Gain, EN high (dB)
     - Gain, EN low (dB)
     - Settling time (ns)
   * - tt
     - 2.5
     - 27
     - 19.76
     - -65.73
     - 65.5
   * - slow_cold
     - 2.3
     - -40
     - 20.19
     - -64.68
     - 83.4
   * - slow_hot
     - 2.3
     - 105
     - 17.22
     - -65.10
     - 78.7
   * - fast_cold
     - 2.7
     - -40
     - 21.60
     - -66.62
     - 55.0
   * - fast_hot
     - 2.7
     - 105
     - 18.97
     - -66.93
     - 49.4

.. end generated: enable

.. image:: img/enable.png
   :alt: Output envelope after EN rises at tt

With EN low the enable switch opens the bias line and an nMOS clamps it to
GND_OUT, so the avalanche current that flows out of the bases at 105 C once
the stages have conducted cannot hold the amplifier on. The supply current
with EN low, from the start and after EN has been high, and the EN pin's
leakage are given in the following two tables.

.. begin generated: off_state

.. generated by tools/datasheet.py from the runs in build/datasheet, do not edit by hand

The following table gives the supply current with EN held low through 1 kohm, averaged
from 80 to 100 ns, and the supply current once EN has fallen from the on state: EN is
raised at 20 ns and lowered at 220 ns through 1 kohm, each edge 10 ns, and the current
is averaged from 3.23 to 3.3 us. The figures were made by
``signoff run signoff/ribtankdriver.toml`` (``make test``) at each corner, on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCC (V)
     - Temperature (C)
     - Supply current, EN low (uA)
     - Supply current, EN low after EN high (uA)
   * - tt
     - 2.5
     - 27
     - 0.251
     - 0.252
   * - slow_cold
     - 2.3
     - -40
     - 0.235
     - 0.236
   * - slow_hot
     - 2.3
     - 105
     - 0.698
     - 0.7
   * - fast_cold
     - 2.7
     - -40
     - 0.0719
     - 0.0727
   * - fast_hot
     - 2.7
     - 105
     - 0.257
     - 0.259

.. end generated: off_state

.. begin generated: en_leak

.. generated by tools/datasheet.py from the runs in build/datasheet, do not edit by hand

The following table gives the current into EN with EN and VCC at the supply, at the
conditions of the en_leak row (2.7 V, 105 C) and each corner's process. The figures were
made by ``signoff run signoff/ribtankdriver.toml`` (``make test``) at each corner, on
the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCC and EN (V)
     - Temperature (C)
     - EN leakage (pA)
   * - tt
     - 2.7
     - 105
     - 22
   * - slow_cold
     - 2.7
     - 105
     - 22
   * - slow_hot
     - 2.7
     - 105
     - 22
   * - fast_cold
     - 2.7
     - 105
     - 22.1
   * - fast_hot
     - 2.7
     - 105
     - 22.1

.. end generated: en_leak

10. Typical curves
==================

The curves below are drawn by ``make datasheet`` from the sparams and
compression runs of ``signoff run signoff/ribtankdriver.toml`` (``make
test``), on the extracted core at the five corners.

.. image:: img/sparams.png
   :alt: S21 and S11 at the five corners

.. image:: img/compression.png
   :alt: Output power, gain and PAE against available input power

11. Behavioural model
=====================

model/ribtankdriver.va describes the amplifier between its RF ports for
system simulation as two stages in cascade, joined at an internal node
(inter). The driver presents R_in at RFIN and drives inter from an
open-circuit source behind R_do, and inter is loaded by the cascode's input
resistance R_ci. The cascode drives RFOUT from its own source behind R_out.
For the input port voltage v and the interstage voltage u, the two sources
are::

    e_d = T_d(A_d v)        A_d = sqrt(G_d R_do / R_ref) (R_in + R_ref) / R_in

    e_c = T_c(A_c u)        A_c = sqrt(G_c / (4 R_do R_ref)) (R_do + R_ci)(R_out + R_ref) / R_ci

where G_d is the driver's available gain from an R_ref source
(driver_gain_db) and G_c the cascode's gain from the driver's available
power into R_ref (cascode_gain_db), so that the magnitude of S21 in dB is
driver_gain_db + cascode_gain_db at small signal. T_d and T_c are each
stage's AM-AM table: an odd, piecewise-linear curve through twelve knots
(driver_drive1 to driver_drive12 against driver_source1 to driver_source12,
and the same for the cascode), of unit slope below its first knot, which
continues its last slope beyond the last knot. Its other parameters are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 10 50

   * - Parameter
     - Symbol
     - Meaning
   * - input_resistance
     - R_in
     - input resistance, with the RFIN port's return loss at 2.45 GHz
   * - output_resistance
     - R_out
     - output resistance, with the RFOUT port's return loss at 2.45 GHz
   * - driver_output_resistance
     - R_do
     - real part of the driver's output impedance at 2.45 GHz
   * - cascode_input_resistance
     - R_ci
     - real part of the cascode's input impedance at 2.45 GHz
   * - reference_resistance
     - R_ref
     - port reference, 50 ohm

The model is compiled by OpenVAF (``make model`` writes
build/model/ribtankdriver.osdi). In ngspice it is loaded by ``osdi`` in
.spiceinit, or ``pre_osdi``, and placed as ``Namp rfin rfout vss
ribtankdriver_tt`` with a card of model/cards.spice. It has no memory, so it
makes no AM-PM, and because each stage compresses the instantaneous voltage,
its output holds harmonics that the real amplifier's output network filters.
It holds at 2.45 GHz between 50 ohm ports, one card for each corner.

Each card is fitted by the model testbench (``python3 -m model.bench``, the
bench model of signoff/ribtankdriver.toml) at its corner, from testbenches of
the two stages and never from the whole amplifier. Each stage runs from the
flat schematic core inside the real top level, with the extracted wiring
capacitance of its own nets added, while the other stage stays in place,
idle, with its interstage terminal cut and ended in 50 ohm, so that the
shared bias lines carry their real load. Two-port runs of the two stages
give the gains and the interstage impedances. The driver's stepped-power run
(16 steps from -30 to +6 dBm) is loaded by the cascode's input impedance,
and the cascode's (14 steps) is fed from a source with the driver's output
impedance. Each stage's table is fitted to its own compression curve up to
4 dB of compression, with a small penalty on its curvature. The composed
model and the whole extracted amplifier then run in one stepped-power
testbench (-30 to 0 dBm), and the row model holds their P1dB within 0.5 dB
of each other.

.. begin generated: model_fit

.. generated by tools/model_curves.py

The following table was made by ``make model-curves``. Each model was composed from
the driver and cascode block runs at its corner, and its P1dB is from the
compiled model in a stepped-power testbench. The transistor P1dB is from the
extracted core in the same testbench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Driver gain (dB)
     - Cascode gain (dB)
     - Driver output (ohm)
     - Cascode input (ohm)
     - P1dB, model (dBm)
     - P1dB, transistors (dBm)
     - Error (dB)
   * - tt
     - 19.80
     - 1.96
     - 17.85
     - 256
     - 61
     - 12.51
     - 12.32
     - 0.194
   * - slow_cold
     - 20.25
     - 2.30
     - 17.95
     - 275
     - 56
     - 12.38
     - 12.19
     - 0.186
   * - slow_hot
     - 17.28
     - 1.92
     - 15.36
     - 278
     - 64
     - 10.50
     - 10.26
     - 0.245
   * - fast_cold
     - 21.63
     - 1.89
     - 19.74
     - 232
     - 53
     - 13.36
     - 13.23
     - 0.130
   * - fast_hot
     - 18.99
     - 1.33
     - 17.66
     - 237
     - 66
     - 12.50
     - 12.34
     - 0.163

.. end generated: model_fit

.. image:: img/model_amam.png
   :alt: AM-AM and gain of the fitted model and the transistors at the five corners

Each stage's table is fitted up to 4 dB of that stage's compression and
continues its last slope beyond its last knot. The comparison with the
transistors runs to 0 dBm of available power, about 6 dB above the input
P1dB of every corner, and the composed model reads high at every corner, by
0.13 to 0.25 dB in P1dB (slow_hot the largest).

12. Layout
==========

The core, drawn by ``make layout``, measures 471.3 by 232.6 um, 109,634 um2
(core.area_um2 of ``signoff run signoff/core.toml``). It is DRC-clean in the
PDK's KLayout deck and matches its schematic in LVS, both in the same run.
Density and antenna rules were not run.

.. image:: img/layout.png
   :alt: Core layout
