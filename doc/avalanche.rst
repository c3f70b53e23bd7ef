===================================================
ribtankdriver: avalanche bound of the cascode tops
===================================================

1. Model
========

The top devices of the cascode output stage see a peak Vce of 2.4 to 2.8 V at
P1dB, above the 1.6 V rating of npn13G2. They are usable because their bases
are held at RF ground, so Vcb rather than Vce sets the stress. The kit's VBIC
model has no hard breakdown. Its weak avalanche current flows from the
collector into the base,

    Igc = (Itzf - Itzr - Ibcj) (M - 1)

    M - 1 = avc1 v exp(-avc2(T) v^(mc - 1)),    v = pc(T) + Vcb

    avc2(T) = avc2 (1 + tavc (T - tnom))

where pc(T) is the collector-base built-in potential after VBIC's temperature
mapping with eaic. The npn13G2 card of sg13g2_hbt_mod.lib gives the values in
the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - avc1
     - 2.40
   * - avc2
     - 10.81
   * - tavc
     - -0.00188 1/K
   * - mc
     - 0.12
   * - pc
     - 0.558 V at 27 C
   * - eaic
     - 1.12 eV

tavc is negative, so avc2 falls with temperature and avalanche is strongest
at 105 C. The model is taken as valid while M - 1 stays at or below 0.1,
where the base current that the avalanche reverses is still a small part of
the collector current.

2. Bound
========

Setting M - 1 = 0.1 and solving for Vcb gives the bounds in the following
table. The analytic column is printed by ``python3 tools/avalanche_bound.py
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib``. The
simulated column comes from an ngspice DC sweep of one Nx = 1 npn13G2 at
typical with 1 mA forced into the emitter and the base grounded, where the
fall of the base current from its value at Vcb = 0.3 V, over the collector
current, is M - 1 (``make avalanche``).

.. list-table::
   :header-rows: 1

   * - Temperature
     - pc(T)
     - Bound, analytic
     - Bound, simulated
   * - -40 C
     - 0.699 V
     - 2.52 V
     - 2.50 V
   * - 27 C
     - 0.558 V
     - 2.34 V
     - 2.36 V
   * - 105 C
     - 0.389 V
     - 2.12 V
     - 2.18 V

The simulated bounds include self-heating and the drop across the internal
base and collector resistances, so they differ from the analytic ones by up
to 0.06 V. The project row top_vcb holds the top devices' peak Vcb at P1dB to
2.12 V, the lower of the two bounds at 105 C, at every corner. This is
conservative at the cold corners, where the bound is 0.4 V higher.

3. Rated input
==============

The rated maximum at RFIN is the highest available input power at which the
top devices' peak Vcb still stays at or below 2.12 V at 2.7 V and every
corner. ``make rated-input`` finds it from compression runs to +6 dBm, and
doc/rated_input.rst records them.
