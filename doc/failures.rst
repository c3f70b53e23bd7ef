========================
ribtankdriver: failures
========================

Each design failure met while the first circuit was brought up is listed below
with its cause and fix. Figures come from transistor-level ngspice runs of the
schematic netlists.

1. Driver collector unconnected
-------------------------------

The first driver netlist named the collector ``col`` inside the cell while the
port was ``int``, so the interstage node floated and the operating point failed
with a singular matrix at the interstage capacitor. The base shunt also went to
a private node instead of the bias port, which left the driver base at 14 mV.
The collector and the shunt were tied to the ports.

2. Output stage at 13 mA instead of 31 mA
-----------------------------------------

The reference emitter resistor was sized for the ballast drop alone. The output
cells run at four times the reference's current density, so their Vbe is about
35 mV higher and the mirrored current fell to 13 mA at tt. The reference
resistor was raised from 420 to 884 ohm, which sets each cell near 7.4 mA.

3. Driver Vce of 0.75 V at tt
-----------------------------

A 342 ohm load dropped 1.64 V at 4.8 mA. The load was cut to 250 ohm, which
keeps the DC Vce between 0.74 V (slow_hot) and 1.37 V (fast_cold).

4. Beta helper near saturation at slow_hot
------------------------------------------

The helper's current varies threefold over the corners (the base current of the
output stage follows beta), so a 5 kohm collector resistor left Vce at 0.42 V
at slow_hot with Vbc forward biased by 0.37 V. The pull-down on the bias line
was lowered to 10 kohm so that it dominates the helper's current, and the
collector resistor to 3 kohm. Vce now spans 0.61 to 1.40 V.

5. vcas sink saturated at the slow corners
------------------------------------------

The 400 ohm dropping resistor in the sink's collector took 1.05 V at slow_hot,
leaving 0.35 V across the sink. It was cut to 280 ohm (Vce 0.73 to 1.47 V).

6. Bottom Vce of 0.56 V at slow_cold
------------------------------------

The vcas divider's top resistor dropped 0.73 V at slow_cold, below the 0.6 V
that the bottom devices need at that corner. It was cut from 300 to 270 ohm.
vcas now sits 0.57 to 0.70 V below VCC and the bottom Vce is 0.63 V at
slow_cold. At the fast corners the drop is 0.57 V, slightly under the 0.6 V
planned, and the top DC Vce there is 1.29 V.

7. Compression run stalled at fast_hot
--------------------------------------

At +3 dBm of available input power the fast_hot compression run stopped with
"timestep too small" in the driver and then in the IREF diode. The bias line
after the enable switch had only its wire load, so RF from the output stage's
base feed reached it, and through the beta helper the IREF pin swung from 0.93
to 1.85 V. A 2.4 pF cap_cmim on the bias line was added. The run then
completes, with a P1dB of 12.5 dBm.

8. Input match centred near 3 GHz
---------------------------------

With a 2.6 nH coil and a 2.4 pF Cin the S11 minimum sat near 3 GHz, so the
band edge at 2.40 GHz set the worst S11 at -8.8 dB (fast_hot), 0.8 dB from the
limit. A larger Cin alone (4.5 pF) centred the match but raised the charge
that a zap couples into the driver base, and hbm_low reached -0.81 V at -40 C.
Cin was set to 3.2 pF and the base-shunt capacitor raised from 5.4 to 12.3 pF
(two cap_cmim of 64 um, the model's range ending at 75 um). The shunt branch
then centres the match at 2.45 GHz and the larger capacitor takes more of the
zap's charge.

9. Slow enable after the larger base shunt
------------------------------------------

The 12.3 pF base-shunt capacitor is charged through the 1.07 kohm driver feed,
so the amplifier settles within 0.5 dB about 75 ns after EN rises (slow_cold),
against 34 ns before. The function testbench measured its gain 100 ns after
the edge and read 0.17 dB low at slow_cold. The testbench now runs 200 ns past
the edge. EN is a static level, so the settling time is not a requirement.
