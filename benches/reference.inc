* ------------------------------------------------------------------------
* reference.inc  200 uA IREF source with 2.0 V of compliance
* ------------------------------------------------------------------------

* The current rolls off above 2.0 V (tanh centred at 2.025 V), so a bias that
* needs more than 2.0 V on the pin is starved as a real reference would starve
* it. ramp > 0 ramps the current up from t = 0 for decks that start from zero.
.subckt iref_source pin gnd ramp=0
Bsrc gnd pin i = 200u * ({ramp} > 0 ? min(time / ({ramp} + 1f), 1) : 1) * 0.5 * (1 - tanh((v(pin, gnd) - 2.025) / 5m))
Rpar pin gnd 1meg
.ends
