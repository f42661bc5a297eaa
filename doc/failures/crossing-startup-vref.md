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

Not mended: the mux belongs to the ladder and the wait to the sequencer, neither a block of
this change. A wider NMOS at level 2 (or a PMOS path for code 4) or a longer wait (BIAS_CYCLES
4096 fits the 12-bit timer) would mend it; a wider switch also leaks more when off, so the
tap error needs a run at ff_cold, 100 C. Listed under the pending row `crossings`.
