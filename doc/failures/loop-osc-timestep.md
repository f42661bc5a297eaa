# loop: an oscillator run's time step collapsed at ff_cold

What failed: in the clean-clone CI of commit b12f252 the loop bench stopped at ff_cold in its
oscillator run of band 6 (the whole IP on transistors, vctrl forced in six 2 ns steps):
"timestep too small" at 6.03 ns, just after the step from 0.35 to 0.45 V, trouble with node vdd.
So lock_corners, static_phase_error, power and model_agreement printed nothing at ff_cold.

Tried on that deck by hand (ff_cold, schematic): rshunt 1e10 on every node took away the
singular-matrix warnings at the bias block's MOS capacitors but the run stopped at 6.75 ns;
vctrl steps of 200 ps in place of 20 ps stopped at 10.86 ns; a 1 ps largest step (in place of
1.5 ps) ran through (251 s of CPU against 126 s to the stop); method=gear ran through as well.

Fix: an oscillator run that stops is made again with a 1 ps largest step; the other runs keep
1.5 ps, so the bench's figures do not move where nothing stops. Its first check is the loop
bench at ff_cold on the commit after b12f252 (signoff sim, one ngspice at a time).
