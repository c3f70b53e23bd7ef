=========================================
ribtankdriver: port from the reference PA
=========================================

1. Design
=========

ribtankdriver carries the 2.4 GHz WLAN power amplifier of the M.S. thesis
ESD protected SiGe HBT RFIC Power Amplifiers, with its L-C tank input
protection, to IHP SG13G2. The reference is a three-stage class AB amplifier
in a commercial 0.5 um SiGe HBT process with high-Q on-chip inductors and
off-chip matching (thesis, sections 3.5 and 4.1). The thesis's DECT amplifier
contributes the on-chip shunt-L series-C input match and the mirror bias with
a beta helper (sections 5.3 and 5.4.2). This design has two stages, a
common-emitter npn13G2 driver and a cascode npn13G2 output stage. Its coils are
lumped parts with a Q of 10 outside the core, because the kit has no inductor
model. The HBM network of section 2.4.1 and the +/-1 kV level of section 4.4.1
are kept.

2. Changes
==========

The changes are listed in the following table with the thesis sections that
give the reference's value. In the Shown by column, "signoff" is ``signoff run
signoff/ribtankdriver.toml``, the run behind the README's results table. Limits
are the specification's unless a row is the project's own.

.. list-table::
   :header-rows: 1
   :widths: 12 22 24 20 22

   * - Change
     - Reference design
     - This design
     - Reason
     - Shown by
   * - Output stage
     - A large third-stage HBT on a supply of up to 3.6 V, its collector on
       the shared RFout/Vcc3 pin (3.5, 4.1, 5.4.2). No BVceo is given.
     - Four cascode cells of npn13G2 Nx = 10, top bases at RF ground on vcas.
     - npn13G2 has a BVceo near 1.6 V, below the collector swing at P1dB.
     - Top DC Vce 1.33 V and peak Vce 2.54 V at P1dB, tt (``make corners``,
       doc/corner_runs.rst, extracted core). top_vcb (project) 1.90 V at
       worst, bound 2.12 V (signoff, extracted core).
   * - Top base bypass
     - No cascode and no bypass.
     - Each top base has its own 3 pF cap_cmim to its cell's emitter return,
       a 16.6 ohm rsil feed from vcas and a 78 ohm, 75 fF collector snubber.
     - Inductance in a shared bypass makes the top devices a negative
       resistance.
     - k_wide (project, to 30 GHz) 108.8 at fast_cold (signoff, extracted
       core). Each loop tolerates 0.594 nH and the drawn loops are 0.035 nH
       (``make inductance``, doc/inductance.rst, schematic).
   * - Clamp diodes
     - A ring of five CB diodes on the WLAN control lines, then one reverse
       Zener of about 7 V per line in the DECT PA (4.2.2, 4.2.3, 5.4.1).
     - A 200 ohm rsil with one npn13G2 CB diode EN to VCC and one GND to EN,
       and an Nx = 10 CB diode from vss to the driver base.
     - The kit has no Zener.
     - en_leak 2.2e-5 uA at 105 C and 2.7 V, stretch limit 1 uA (signoff,
       extracted core). No run zaps EN. An hbm run on EN would show the
       clamp's voltages.
   * - Driver base shunt
     - None. The first stage sits behind a blocking capacitor (4.4.1, 5.5.3).
     - 20 ohm rppd in series with 12.3 pF of cap_cmim from the base to vss.
     - Sets the driver input near 20 ohm for the tank and sinks the zap.
     - hbm_low -0.430 V at -40 C, hbm_high 0.430 V at 105 C, s11 -22.05 dB
       at worst (signoff, extracted core).
   * - Supply, band and gain
     - 1.5 to 3.6 V (3.5). 2.4 to 2.5 GHz, 30 dB gain and 26.5 dBm P1dB
       (Table 3.1).
     - 2.3 to 2.7 V, 2.45 GHz, S21 at least 16 dB, P1dB at least 10 dBm.
     - The specification sets these for the sensor chip's transmitter.
     - p1db 12.31 dBm at tt and 10.24 dBm at slow_hot, s21 19.81 dB at tt
       and 17.28 dB at slow_hot (signoff, extracted core).
   * - Bias and enable
     - Mirror with beta helper (5.3). Control pins at 4 V with a 3.3 V supply
       in measurement (4.4), off current 3 uA (Table 3.1).
     - 200 uA into IREF, npn13G2 mirror with beta helper, and an
       sg13_hv_nmos switch between the helper's emitter and the bias lines.
     - EN is a logic level on the same supply.
     - iq 32.50 mA at tt, iq_off (project) 0.70 uA and iref_pin (project)
       1.90 V at worst (signoff, extracted core).
   * - Ground
     - A ground pad per stage and an ESD_Gnd pad, all joined on the paddle
       (4.2, 5.3).
     - Two ground pins, GND (vss) for the input tank, driver, bias and enable
       clamp, and GND_OUT (vss_out) for the output stage, the vccf filter
       and the substrate, joined only on the paddle. Each is a group of
       three pads of 60 um with a wire each. No ground is named gnd.
     - One 0.3 nH ground pin shared by both stages gave K = -0.78 in a
       package, and two single wires K = -0.90 near 10 GHz
       (doc/design_review.rst, findings 25 and 35). With the substrate on
       vss the supply clamp's junctions would couple the grounds (finding
       36). ngspice joins every node named gnd to its global ground.
     - k_package and k_board met at every corner, worst 1.19 and 1.23 at
       fast_cold (signoff, extracted core with the pads).
   * - Decoupling
     - A supply pin per stage, guarded by Zeners (4.1, 5.4.1). No on-chip
       decoupling is described.
     - No decoupling array on VCC. A vccf feed to the driver and bias through
       8.4 ohm rsil with 24.6 pF returned to vss_out, shunt feedback around
       the output stage, and a 25 ohm, 0.5 pF snubber at RFOUT that also
       tunes the choke.
     - A 100 pF array's plates over the substrate joined vss_out to vss by
       0.67 pF, which resonated with the two ground wires near 8 GHz
       (doc/failures.rst, case 19). The remaining coupling of about 310 fF
       resonates with the wire groups near 14 GHz, where the snubber damps
       it (cases 21 and 22).
     - s22_wide_package and s22_wide_board met at every corner: largest
       \|S22\| 0.96 at 14.5 GHz at fast_cold, with the output tank in place
       (signoff, extracted core).
   * - Input tank
     - 2 nH on-chip L_esd with a 2 pF external capacitor, loss under 1 dB
       (4.2.4).
     - 2.6 nH shunt coil (Q = 10) to vss and 3.2 pF series cap_cmim, which
       form the whole input match.
     - Centres the match on the driver's 20 ohm at 2.45 GHz while Cin stays
       small for the zap.
     - s11 -32.51 dB at tt (signoff, extracted core). Dissipative loss into
       the driver's input 0.50 to 0.66 dB over the corners (``make
       datasheet``, doc/datasheet.rst section 6, extracted core).
   * - Supply clamp
     - One reverse-biased Zener of about 7 V from each supply and control
       line to ground, which broke down near 7 V during a positive zap and
       conducted forward during a negative one (5.4.1). A Zener-triggered
       clamp with a vertical NPN was considered and not used, for its area.
     - An RC timer of 174 kohm and 8.4 pF (1.5 us) drives one sg13_hv
       inverter and a 1600 um sg13_hv_nmos from VCC to GND_OUT, with six
       npn13G2 CB diodes back from GND_OUT. Every junction is on GND_OUT.
     - The kit has no Zener, and a forward string of CB diodes that stays
       off at 2.7 V and 105 C clamps near 6 V at the HBM current at -40 C.
       The driver's Vcb sits across the clamp during the zap.
     - vcc_zap_high (project) 2.91 V, vcc_zap_low -1.39 V,
       zap_driver_vcb 2.75 V, clamp_powerup_peak, clamp_powerup and
       clamp_rf met at every corner (signoff, extracted core).
   * - Output protection
     - A shunt Zener pair at RFout, its capacitance absorbed into the
       external output match. The L-C tank of the input was not carried to
       RFout, because RFout shared its pins with Vcc3 (5.4.2).
     - A 12 nH coil (Q = 10) from RFOUT to GND_OUT, outside the core, with
       the on-chip 8.4 pF DC block as its series element, and the choke
       raised from 4 to 4.7 nH.
     - RFOUT has its own pin. A CB-diode string would see the output's
       swing of about 1.3 V at P1dB in each direction.
     - rfout_zap_high (project) 2.88 V, rfout_zap_low -1.36 V, p1db
       10.24 dBm at slow_hot (signoff, extracted core). The DC block carries
       up to 14.5 V during the zap (section 8 of the datasheet).
   * - Rated RFIN
     - Operating drive near -10 dBm (3.4.2). No maximum is given.
     - No maximum is stated for the current circuit.
     - doc/rated_input.rst was made before the two ground pins and was not
       rerun.
     - At P1dB the top devices' peak Vcb stays at or below 1.90 V (top_vcb),
       under the 2.12 V bound (signoff, extracted core).
   * - Ballast
     - No value is given.
     - 16.6 ohm rsil in each output emitter, dropping 0.11 V.
     - Holds the cells' sharing against self-heating.
     - cell_sharing (project) 1.053 over 20 mismatch samples at tt (signoff,
       extracted core).

3. Reasons
==========

3.1 Cascode and bypass
----------------------

The top devices swing past their 1.6 V rating at P1dB, so each base is held at
RF ground and Vcb rather than Vce sets the stress. The kit's VBIC model has no
hard breakdown, and the avalanche record, doc/avalanche.rst, bounds the top
Vcb where M - 1 reaches 0.1 (2.12 V at 105 C). vcas sits 0.52 V below the
filtered feed, set by a 2 mA sink and a 261 ohm divider, so it follows VCC
with a slope of one. With 0.2 nH in a single shared bypass the output port
became active (doc/design_review.rst, case 21), so every cell has its own
bypass on the shortest loop. The snubbers load the collectors above 10 GHz and
raise the tolerated loop inductance from about 0.05 nH to 0.594 nH at
fast_cold (doc/failures.rst, case 12, and doc/inductance.rst, schematic).

3.2 Clamps and base shunt
-------------------------

The reference's ring needed five diodes in series to stay off while its
control line rose up to 3 V above ESD ground. EN here is 0 or VCC on the same
supply, so one CB diode to each rail stays reverse biased in operation, and a
positive zap on EN passes to VCC, whose clamp is later work in the
specification. At the driver base the CB diode alone cannot hold a negative
zap above -0.8 V at -40 C (doc/design_review.rst, case 2). The thesis notes
that a negative zap on RFIN divides between the coil and the first stage,
which gives the tank its largest overshoot (section 5.5.3). The 12.3 pF shunt
is about four times Cin, so the charge that Cin couples moves the unpowered
base by a small part of the pad voltage, and the diode takes the rest.

3.3 Bias, enable and supply
---------------------------

A switch in the reference's emitter would leave IREF driving the helper with
EN low, so the switch follows the helper, at about 1.3 V of gate drive, with a
10 kohm pull-down on the bias line (doc/design_review.rst, case 14). While EN
is low a 4 um nMOS also clamps the line to vss_out, because at fast_hot the
bases' avalanche current held it up against the resistor alone once the
stages had conducted (doc/failures.rst, case 32). A first
decoupling of 67 pF behind 2.5 ohm held tt but gave K = -21 at fast_cold with
1 nH in VCC, and less series resistance made it worse (doc/failures.rst, case
11, schematic). The 100 pF array that followed was removed with the two
ground pins, because its plates joined the grounds (case 19). The vccf feed
keeps the choke's return current off the driver's load and the vcas divider.
