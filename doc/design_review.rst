Second review of the plan: the cases that held
==============================================

Five cases came from a second reading of the plan and the specification. Each held for the
plan as written. Below, each is put briefly, with where it stands in the design; the runs and
figures behind each are in the project's review table, section "Second review of the plan".

1. Re-centring in lock reads as loss of lock
--------------------------------------------

A one-band move in lock (vctrl past 0.45 V as the die warms) kicks the phase by a few hundred
picoseconds for tens of reference cycles; the lock detector, which calls eight cycles out of
window a loss of lock, would then recalibrate and stop the forwarded clock. Not built yet: the
controller does not exist. Its rule is written into the controller's pending entry: a
re-centring move must not read as loss of lock, and the logic bench gets a case that
re-centres with lock held.

2. A band step wider than the re-centring window
------------------------------------------------

With bands that overlap by only 25 %, one step moves the locked vctrl by more than the
0.20 V window, so re-centring can hunt between two bands without end. The tuning bench prints
the worst step at every corner and temperature, held to 0.15 V by the project's own row
band_step: 0.154 to 0.233 V of vctrl at tt and ss_hot, over the limit. Still open and pending;
five binary bits cannot give both the range and that step, so a sixth bit or a non-binary bank
is the next step.

3. The ladder reference rises with temperature
----------------------------------------------

A constant-gm current through a resistor is proportional to absolute temperature, so vref would
climb into the regulator's headroom when hot. Fixed in the bias block: a second amplifier adds a
term that falls with temperature, and vref holds within +-1 % over 0-100 C at each process
(operating points of bias and ladder); process spread is left to the trim. Its own bench row is
not written yet and is listed (vref_temperature_row).

4. Ripple cancellation never run with mismatch
----------------------------------------------

The regulator's feed-forward path cancels the pass device's ripple only as well as its replica
matches, and no bench runs it with mismatch. Still open and listed (regulator_mismatch); the
regulator's rejection is short of its aim even matched (32.7 dB worst at 50 MHz against 47).

5. Spur and static error judged at mid-window only
--------------------------------------------------

The loop may lock anywhere in 0.25-0.45 V, but the spur and charge-balance figures are planned at
0.35 V; near the window's ends the pump's up current sags and its mismatch grows (the pump bench
reads -7.7 % at 0.45 V, ss_hot, and +7.2 % at 0.25 V, ff_cold). Not built yet: the spur bench is
pending, and its entry names the three points 0.25, 0.35 and 0.45 V, worst reported; the loop
locked near each end of the window is pending too (lock_window_ends). The loop bench met the
case at ff_cold unasked: there its band locks at 0.448 V, where the ring's gain has flattened,
and the loop does not settle within its run.
