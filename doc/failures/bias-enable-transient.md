# bias: transient start-up from en aborts (open)

What failed: bias + ladder + ldo on 70 ohm at tt, en ramped 0 -> VDD (1 ns or 100 ns edge):
ngspice stops with "timestep too small ... trouble with node xb.enb" as en crosses about
0.35 V. The operating point with en high, and every transient that starts there (the
regulator bench), converge.

Cause: not found yet. Not the MOS capacitors (removing Ncp1/Ncp2 changes nothing); the
abort sits at the switching point of the enable inverter, where the start-up path
(Nsx1/Nsx2/Nsu) and the two amplifiers all change state at once.

Fix (open): isolate the start-up path in a bench of its own (en edge, then each loop
separately); until then decks start the supply path from its operating point with en high.
