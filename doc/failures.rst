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

10. Ground net joined to the simulator's ground
-----------------------------------------------

Every cell and level named its ground port ``gnd``, which ngspice joins to its
global node 0 inside every subcircuit. Nothing placed between the amplifier's
ground pin and the testbench ground could act, so a ground inductance, a
floating ground in the HBM testbench and the return of an extracted netlist
were all invisible. The net is ``vss`` in every cell and level. With the ground
pin 0.3 nH from the testbench ground and the RF ports on the testbench ground,
S21 now rises by 3.6 dB at tt and K falls to 0.04 (doc/inductance.rst).

11. Oscillation through the bond wires at fast_cold
---------------------------------------------------

With VCC through 1 nH and the ground pin through 0.3 nH, and the RF ports on
the ground pin, a first decoupling of 67 pF behind 2.5 ohm held tt (K = 67)
but not fast_cold, where K fell to -21 at 1.65 GHz. The driver and the bias
were already fed through an 8.4 ohm rsil with 12.3 pF. Less series resistance
(1.2 and 0.6 ohm with the same 67 pF) made it worse (K = -14 and -90). The
supply resonance is now damped by 100 pF behind 1.7 ohm, and the filtered feed
carries 24.6 pF. K under the same condition is 154 or more at every corner.
The feed drops 59 mV, which put the bottom devices' DC Vce at 0.584 V at
slow_cold, under the 0.6 V budget. The vcas divider's top resistor was
shortened from 1.95 to 1.75 um (and the sink's from 2.0 to 2.25 um to keep
its Vce), which restored 0.636 V.

12. Bypass-loop inductance makes the output active near 30 GHz
--------------------------------------------------------------

With a bypass capacitor at each top base, 0.05 nH in each bypass loop gave
K = -3.8 near 29 GHz at fast_cold, and 0.1 nH gave K = -31 with |S22| above 1.
A series resistor of 5 to 20 ohm between each base and its capacitor moved the
threshold only to about 0.05 nH. A snubber at each top collector (78 ohm rsil
with a 75 fF cap_cmim to vss) loads the collector above 10 GHz and leaves
2.45 GHz alone. Each loop now tolerates 0.59 nH at fast_cold and 1.5 nH at tt
before K falls below 1 up to 30 GHz.

13. +6 dBm at RFIN drives the top devices past the avalanche model
------------------------------------------------------------------

The top devices' peak Vcb keeps rising after compression, because the
collector still swings towards twice the supply while the base is held. At
2.7 V it reaches 3.1 to 3.7 V at +6 dBm, against the model's bound of 2.12 to
2.50 V (doc/avalanche.rst). The input that keeps every corner inside the bound
is -12 dBm on the schematic and -10 dBm on the extracted core, set by
fast_cold in both, and the README rates RFIN at -10 dBm instead of +6 dBm.

14. Ground shared with the RF ports tolerates 5 pH
--------------------------------------------------

With the RF ports returned to the testbench ground and an inductance between
it and the amplifier's ground pin, K stays above 1 up to 15 pH at tt and 5 pH
at fast_cold. The output current flows through that inductance, and the
voltage it develops is in series with the input at 25 to 31 dB of gain. No
change of the core removes this, because the path lies outside it. The
amplifier must therefore see its RF ports returned to its own ground pin (the
ground pads beside RFIN and RFOUT joined to vss on chip), and the inductance
that the ports' ground shares with the pin is an integration condition of the
datasheet.

15. One ground pin in a package breaks K
----------------------------------------

With one 0.3 nH ground pin, VCC through 1 nH, and the RF source and load
returned to the board, K fell to -0.78 and S11 to -6.9 dB at tt on the
schematic. The integration condition of failure 14 (at most 5 pH shared with
the ground pin) is met by no package. The input side and the output side now
have their own ground pins, GND (vss) and GND_OUT (vss_out), which meet only
on the package's paddle.

16. Supply filter on the input ground drives the output stage
-------------------------------------------------------------

The first two-ground netlist returned the decoupling to vss_out but the vccf
filter, which feeds the driver's load, to vss. The driver's output was then
referred to vss while the output stage's emitters sat on vss_out, so the
voltage across the GND_OUT bond wire, which the choke's current returns
through, appeared at the output stage's input. With only GND_OUT bonded
(0.3 nH) and GND ideal, |S22| rose above 1 from 1.5 to 2 GHz and K fell to
-326 at tt, and with both wires K was -0.77. The vccf filter now returns to
vss_out, so the driver's output and the output stage's input share one
reference. K in the package then rose to 0.94 at tt.

17. K below 1 in the package and on the board at every corner but slow_hot
--------------------------------------------------------------------------

With the two ground pins the cascode still drove the load as a current
source, with |S22| of 0.96 from 1 to 4 GHz, and S21 spanned 20.4 to 30.7 dB
over the corners. K in the package was -1.36 at 2.0 GHz at fast_cold and on
the board -0.21 at 3.8 GHz at fast_cold and 0.27 at 4.2 GHz at tt. A 1.5 kohm
rppd shunt feedback from the collectors to the bottom bases (with a 2 pF DC
block and 30 fF across the resistor) sets the output resistance near 50 ohm
in band (|S22| 0.05 at 2.45 GHz) and lowers the gain where it serves nothing.
On the schematic K is now at least 2.5 in the package and 1.21 on the board
(fast_cold, 6.7 GHz).

18. Feedback costs gain at slow_hot; a driver of rppd saturates
---------------------------------------------------------------

The feedback cut S21 at slow_hot to 16.4 dB with the driver's 24 ohm rsil
degeneration. An rppd degeneration, whose gain holds over temperature, brought
it back to 18.0 dB, but the driver's current then rose with temperature (the
mirror's reference resistor is rsil) and its DC Vce fell to 0.49 V at
slow_hot, under the 0.6 V budget. The emitter resistor is now 14 ohm of rppd,
which sets the gain, over 14 ohm of rsil bypassed by 8.4 pF, which sets the DC
current with the mirror. The driver's DC Vce spans 0.67 to 1.54 V and S21
19.0 to 22.4 dB over the five corners on the schematic.

19. The decoupling array joins the two grounds near 8 GHz
---------------------------------------------------------

The drawn core with two ground trunks extracted 0.67 pF between vss_out and
vss, most of it the 100 pF decoupling array's bottom plates over the
substrate. That capacitance and the two 0.3 nH ground bond wires form a loop
that resonates near 8 GHz. With 0.67 pF added to the schematic, RFOUT and RFIN
were coupled at about -9 dB there, and K fell to about -1 in the package and
on the board at every corner. Moving the decoupling to vss, lowering the
driver's gain out of band or damping the top bases did not help, and 25 pF of
decoupling with 0.2 pF of coupling still gave K = 0.95 at 10 GHz. The array
and its damping resistor were removed, because the output stage's feedback
now holds K with 1 nH in VCC, and the ballasts were narrowed from 18 to 12 um,
the width that their heads' Metal1 needs, because their bodies over the
substrate couple the two grounds too. On the schematic with 0.16 pF of
coupling added, K is then at least 1.15 in the package and 1.29 on the board.
In the package the removal costs 0.24 dB of P1dB at slow_hot (10.68 against
10.92 dBm, VCC through 1 nH).

20. K below 1 near 10 GHz on the extracted core without the array
-----------------------------------------------------------------

Without the decoupling array and with 12 um ballasts, the extracted core still
has 243 fF between vss and vss_out, most of it the plates of the vccf filter
and of the top-base and vcas bypasses, which must return to vss_out. The loop
that this capacitance forms with the two ground bond wires now resonates just
above 10 GHz, and K is -0.90 at 10 GHz in the package and -0.91 on the board
at fast_cold, with the worst |S22| above 1. Lowering the gain out of band did
not move it. No fix within the plan was found, and k_package and k_board
stand in signoff/pending after the three attempts of
doc/attempts/k_package_board.rst.

21. The turned capacitors still couple the grounds
---------------------------------------------------

With the substrate moved to vss_out, the driver's base-shunt and e2 bypass
capacitors and the bias line capacitor were turned so that vss is their top
plate, and the extracted capacitance between vss and vss_out fell from
250 fF to 68.7 fF. K in the package at fast_cold still stayed at 0.96 near
10 GHz and |S22| reached 1.14 at 13.8 GHz, because the turned capacitors'
bottom plates face the substrate on vb_drv, e2 and the bias line, and the
capacitors hold those nodes at vss at RF. Above a few GHz the core couples
the grounds through about 264 fF (doc/layout.rst, section 1). Cutting the
plates was not an option, because they are the HBM charge sink and the
driver's in-band emitter bypass. The resonance is damped instead (case 22).

22. An RFOUT snubber costs P1dB unless it replaces the tuning capacitor
-----------------------------------------------------------------------

An RC snubber of 50 ohm and 0.3 pF from RFOUT to vss_out, added beside the
choke's 0.34 pF tuning capacitor, held |S22| at 0.99 but left K at fast_cold
at 1.07, and its in-band susceptance detuned the choke. The tuning
capacitor, which returned to VCC, also coupled the collectors to the
supply's bond wire. It was removed, and the snubber was made 25 ohm and
0.5 pF so that its capacitance tunes the choke in its place. Drawn with
60 um pads, K at fast_cold is 1.22 in the package and |S22| 0.94 above
5 GHz, and P1dB at slow_hot is 10.44 dBm, against 11.01 dBm without the
snubber. A snubber at RFIN or at the driver's input lowered K, and a second
snubber at the collectors cost another 0.3 dB of P1dB.

23. The supply clamp's first peak rode above its plateau
--------------------------------------------------------

With a 38 um pull-up in the clamp's inverter, the main device's gate rose
too slowly for a VCC that has no decoupling array, and VCC's first peak
during +1 kV on VCC reached 2.64 V at -40 C and 2.87 V at 105 C, above the
clamped plateau. The pull-up was doubled to 76 um, which charges the gate
within about 1 ns, and the first peak fell to 2.05 and 2.18 V on the
schematic clamp. No decoupling was added.

24. A negative VCC zap with the main device's drain junction alone
------------------------------------------------------------------

Without collector-base diodes from vss_out to VCC, the main device's
drain junction alone let VCC fall to -2.25 V during -1 kV on VCC, below the
-2.0 V of vcc_zap_low. Four npn13G2 Nx = 10 diodes gave -1.71 to -1.78 V and
six give -1.39 V on the drawn clamp. They still carry about 9 mA per
emitter at the peak, above the 3 mA to which the model is valid, so the
figure rests on an extrapolation of the kit's model.

25. Forty-two clamp fingers nearly doubled every transient testbench
---------------------------------------------------------------------

The clamp's main device was first drawn as 42 fingers of 38 um, the widest
that the latch-up rule LU.b allows with substrate ties at both ends of the
fingers. Magic extracts each finger as a device, and the function
testbench at tt took 125 s against 68 s without the clamp. The device was
redrawn as eight fingers of 200 um with one substrate tie along its side,
which keeps every finger within LU.b's 20 um, and the testbench took 95 s
on the same loaded machine, against 61 s without the clamp. Of the 34 s
that remain, the six CB diodes take about 14 s and the eleven MOS fingers
about 22 s.

26. The output tank's coil detuned the choke
--------------------------------------------

With the 12 nH output tank coil in place, the choke's 4 nH and a trial at
3.0 nH left the collector detuned inductive, because the coil loads the DC
block inductively, and P1dB at slow_hot fell to 9.78 dBm at 3.0 nH. The
choke was raised to 4.7 nH, where P1dB at slow_hot is 10.25 dBm. A smaller
DC block, which transforms the collector's load upward, gave slightly less
(10.15 dBm at 4.5 pF and 10.13 dBm at 3.5 pF), because the cost at 12 nH is
mostly the coil's own loss, so the 8.4 pF DC block was kept.

27. A Rapp curve a stage could not carry the composed model
-----------------------------------------------------------

The first model fitted from the two stages' testbenches gave each stage a
Rapp curve, and the composition missed the whole amplifier's P1dB by 0.55 to
0.67 dB at tt, because a Rapp curve cannot follow a stage's soft early
compression, and near P1dB an error of 0.1 dB in compression moves P1dB by
about 0.3 dB. The first blocks also lacked the extracted wiring capacitance
(the composed gain was 0.85 dB high) and dropped the other stage's share of
the bias current. Each stage now has an AM-AM table of twelve knots with a
small curvature penalty, the blocks carry the extracted capacitance of their
own nets, and the idle stage stays in place. Eight knots without the penalty
moved P1dB by 0.15 to 0.3 dB with their placement. The whole-amplifier run
at fast_hot stopped with a time step too small at +1 dBm, so the model's
staircase ends at 0 dBm, above every corner's input P1dB (-7.4 to -5.8 dBm).
That failure's cause was not found.

28. The quiescent-current testbench fired the supply clamp
----------------------------------------------------------

The iq testbench stepped VCC from zero in 1 ns, as it had since the first
circuit. With the supply clamp in the core, that step fired the clamp, which
was still on when the current was averaged at 130 ns, and iq read 579 mA at
tt against its 60 mA limit. The amplifier was not at fault: the rated ramp
is 20 us. The testbench now starts from the operating point, with VCC, EN
and IREF on from t = 0, and iq reads 32.5 mA at tt. The powerup testbenches
show the clamp during the ramps.

29. The enable switch's twenty fingers cost a quarter of every transient
------------------------------------------------------------------------

With the supply clamp drawn, the first clean-clone CI run took 36.8 minutes
on 8 cores and 140 minutes of CPU, against the 30 minutes aimed at. The bias
cell's enable switch, 200 um in twenty fingers of 10 um, was twenty
extracted devices in every transient testbench. On a copy of the extracted
core with the switch as two devices, the function testbench at tt took 65 s
against 87 s. The switch was redrawn as four fingers of 50 um left of the
bias block, with its own substrate tie, and compression at slow_hot took
293 s against 331 s, with P1dB 10.24 dBm against 10.25 dBm.

30. Two power-up copies in one testbench stalled at the cold corners
--------------------------------------------------------------------

The powerup testbench first ramped two copies of the amplifier, one in 20 us
and one in 1 us, in one run. On the drawn core at slow_cold the run stopped
with a time step too small in a bias HBT of the copy that was still
unpowered while the other copy's clamp fired, because HBTs with
self-heating stall at zero current in the cold. The two ramps are now two
testbenches of one copy each (powerup and powerup_fast), and both run at
every corner.

31. P1dB at slow_hot falls below 10 dBm once the core's resistance is extracted
-------------------------------------------------------------------------------

With the output tank in place, the core extracted with resistance (``make
core-rc``, outside CI) gives P1dB at slow_hot of 9.96 dBm against the
specification's 10 dBm, where the core extracted with capacitance only gives
10.24 dBm. Before the tank and the clamp the same run gave 10.35 dBm, so the coil's loss
(about 0.2 dB at slow_hot) took the last of the wiring's margin. The tank's
trial runs (case 26) showed P1dB at slow_hot rising by about 0.1 dB from a
12 nH to a 20 nH coil, while the DC block's voltage during an RFOUT zap
rises with the coil. No fix was tried yet, and the miss stands in
signoff/pending.

32. EN low did not turn the amplifier off again at fast_hot
-----------------------------------------------------------

With EN raised and then lowered through 1 kohm, the supply current at
fast_hot 3 us after EN fell was 8.17 mA, against 0.26 uA before EN first
rose, on the extracted core and on the schematic alike. Every other corner
returned to its off current. With EN low the enable switch cuts the bias
line off from the mirror, and its only pull-down was the 10 kohm R3. Once
the stages conduct, the driver (Vcb near 1.5 V) and the bottom output
devices (near 1.2 V) are in the kit model's weak avalanche at 105 C, and at
the fast HBT corner's high beta the avalanche current reverses their base
currents. That current held the line at 0.725 V against R3, a second stable
state with 7.9 mA of supply current. With the line held by a swept source
and EN low, the current that the circuit drove into it crossed zero at 0.69
and 0.72 V and peaked at +2.2 uA near 0.70 V (schematic, fast_hot). The
offstate testbench starts with EN low and the function testbench never
lowers it, so neither could show the state. The disable testbench and the
rows iq_disable and iq_disable_mismatch now do.

The bias line is now clamped to vss_out while EN is low by a 4 um
sg13_hv_nmos, driven by a small inverter from en_int. In the same sweep the
circuit draws at least 1.05 mA out of the bias line at 0.70 V, and 0.64 mA
and 0.44 mA out of vb_out and vb_drv, where R4 and R5 sit between the clamp
and the bases. The clamp and the inverter return to vss_out, their body. A
first drawing with their sources on vss added a junction between the grounds
and took K in the package at fast_cold from 1.20 to 1.16; on vss_out, and at
4 um in place of 10 um, it is 1.19. During an unpowered zap the bias line
now follows vss_out, and the driver's peak Vcb during RFIN zaps against VCC
rose from 3.03 to 3.10 V at 105 C.

The disable testbench first stopped with a time step too small as the
stages began to conduct, in 4 of 20 fast_hot seeds, with the default
truncation-error tolerance at every largest step tried from 100 to 500 ps.
It runs with trtol = 1, which ran every corner and seed. With the clamp in
the schematic core, the model testbench's cascode block also stopped at
fast_hot, in its idle driver, and its stepped-power decks now run with
trtol = 3.

In the four zap testbenches (tt, -40 and 105 C, both polarities, every
copy) no pair of terminals of the clamp or its inverter sees more than
2.89 V, within the sg13_hv devices' 3.3 V class and their 5.3 V BVDSS.

33. The supply clamp's planted timer fault no longer runs to the end
--------------------------------------------------------------------

Under the planted fault (the timer capacitor entered 7.5 um square in place
of 75 um), the clamp lets go within about 15 ns, and the old circuit held
VCC near 8.5 V during +1 kV on VCC only because its bias line floated up to
1.9 V and the vcas sink then bled the discharge to ground. With the
bias-line clamp (case 32) the inverter, fed from VCC during the zap, holds
the line low, the sink stays off, and VCC passes 11.5 V. There the
reference HBT's collector follows VCC, and ngspice stops with a time step
too small: at 267 ns at 105 C in a run of the +1 kV copy alone, and at
33 ns and 267 ns in the testbench's two-copy runs at -40 and 105 C. Tighter
truncation error, smaller and larger largest steps, a larger gmin, trap
integration and a tenfold tighter reltol stopped as well, or ran past
20 minutes. The row
vcc_zap_high would fail, but no figure is printed, so the fault is not
counted as caught and stands in signoff/pending. A working clamp is not
affected: VCC peaks at 2.91 V and -1.36 V, and at 105 C the reference
devices' junctions stay within 0.3 V of reverse bias during both zaps.
