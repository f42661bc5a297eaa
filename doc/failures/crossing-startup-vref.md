# start-up: vref still settling at en_ring with slow devices at 0 C

What failed: the start-up bench at slow devices and 0 C (`signoff sim ... startup --corner
ss_hot --at temp=0`, make crossings on commit 30d90a3, the tree with the ring's steered heads,
schematic, a 16 ns window after en_ring) prints startup_ok = 0: vreg is 1.18 % from its final
value at en_ring (vreg_err_at_ring_pct, limit 1 % in the row's definition), 12.3 us after
en_reg. The ring itself starts cleanly: first edge 0.77 ns after en_ring, period error 0.40 %
at cycle 5, no stage latched.

Cause: the trim mux, not the bias core. From the same run's waveforms, iref is within 0.2 % of
its final 0.6125 V by 2 us and the core's nodes (a 0.4142 V, nr 90.0 mV) by 0.1 us, while vref
creeps from 0.4927 V at 1 us to 0.5629 V at 12.3 us. At 6 us the level-2 switch's input q1 is
at 0.5639 V and vref at 0.5474 V: 16.5 mV across the slvt NMOS of the mux (Nrn, 16 fins, gate
at 0.665 V, so vgs about 0.1 V), which carries 0.175 uA into vref's 2.4 pF and the regulator's
100 kohm, 10 pF input filter (both x1.2 here). That is about 94 kohm, where the ladder's design
assumes 10-27 kohm, so the mux's resistance roughly doubles the filter's 1.44 us time
constant, and the tail has not died out when the sequencer's wait ends. The default trim code 4
(bit 2 high) goes through this NMOS.

Fix (the ladder): the level-2 NMOS Nrn goes from 16 to 64 fins, a quarter of its resistance at
the same vgs. A development deck of the bias block, the ladder and the regulator's vref filter
alone (slow devices, 0 C, R and C x1.2, en at 5 ns, by hand on 8f3df60's blocks, schematic)
gives the filtered vref 12.3 us after en 0.95 % below its final value with 16 fins (0.5607 V
against 0.5661 V; vref itself 0.5630 V, as in the failing run's waveforms), 0.19 % with 64
fins, 0.11 % with 128. The off switch's leakage: the same deck's operating point at fast
devices and 100 C puts vref within 1.6 uV of its tap at every code with 64 fins (0.7 uV with
16), against the ladder's 13 mV steps. The wider switch starts the same way but changed the
start-up bench's first time point: run A, ramped from 0 V at t = 0, stopped at once there
("timestep too small", node vdd); with VDD held at 0 V for 10 ps before its 1 ns ramp it runs
(the bench's only change).

The bank bench at ff_cold then read bank_step -6.88 (0.881 before): vreg moved by 0.4 uV and the
bank's capacitance at code 23 by 34 %, because its AC deck, the bank alone, found each code's
point by gmin stepping with no shunt and landed at code 23 on another point. With the 1e10 shunt
of the project's operating-point decks in that deck the bank bench reads as before at every
corner and crossing (signoff sim, bank bench, fd66f61: 0.9449 / 0.9721 / 0.8813 at tt / ss_hot /
ff_cold; 0.966 / 0.9019 / 0.9529 / 0.9444 at the four crossings).
The tuning bench at ff_cold, 0 C on the same tree (signoff sim `--corner ff_cold --at temp=0`,
fd66f61, schematic; 7.8 core-minutes) reads range_low 1.812 GHz, range_high 5.427 GHz,
band_overlap 58.6 %, band_step 0.1262 V and kvco_ratio 1.057, as before the change; the tuning
bench's other five runs, and the loop, spur, supply, quadrature and model benches, were not
rerun on the wider switch here.

Runs after the fix (signoff sim, startup bench, schematic): slow devices at 0 C (`--corner
ss_hot --at temp=0`, FCPLL_STARTUP_WINDOW=16e-9, on 75c77fb with the bench change of 8f3df60
not yet committed) startup_ok = 1, vreg 0.49 % from its final value at en_ring (1.18 %
before), period error 0.39 % at cycle 5, no stage latched, 5.8 core-minutes (the same figures
again on the merged tree bac9baa, 4.9 core-minutes); the corners on
8f3df60: tt 0.34 %, ss_hot 0.48 %, ff_cold 0.32 % at en_ring (0.34 / 0.54 / 0.32 % before),
period error 0.34 / 0.36 / 0.37 %, startup_ok = 1 at each, 5.2 / 5.2 / 4.8 core-minutes. The
bias bench (vref at code 4, so through the widened switch) is unchanged at the corners and
the four crossings: 0.121 / 0.062 / 0.066 % and 0.062 / 0.043 / 1.759 / 0.212 % (8f3df60).
