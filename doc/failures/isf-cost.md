# isf (impulse sensitivity run): cost at the edge of its 6 core-minutes

**What failed.** The run is meant to cost at most about 6 core-minutes a corner. The first
whole run at tt (24 kicks planned, cut to 20 before it ran; control hold released at 1 ns;
the last kick followed by 7 cycles) took 6.24 core-minutes of ngspice analysis time.

**Cause.** Three transients of about 32 ns each (the unkicked reference and one a charge size)
at 200 steps a cycle take 25,700 steps, and every step evaluates the ring, its bank, the eight
output buffers and the divider tap (about 300 devices): 106 to 126 s a transient, depending on
the load of the machine. The 20 kicks, 6 cycles apart, are the fewest the method allows, and
the reference run cannot be dropped (doc/failures/isf-drift.md).

**Attempts.** (1) The control hold released at 0.5 ns instead of 1 ns and the runs ended 6
cycles after the last kick instead of 7; the band search's frequency runs cut from 2.4 to
1.8 ns, and the band search measures the chosen band's neighbour too. Result, with the
machine under a load of about 8 on 8 cores: 6.30 core-minutes at tt, 6.01 at ss_hot, 6.69 at
ff_cold; the three transients are 95 % of it.

**Next step.** The caller can pass the band (`-band`), which saves the search (about
0.4 core-minutes). A larger saving needs the reference run gone: for that the start state
must already hold the bank's switched-off plates at their running level (for example from a
short run at a coarse step), so that no drift is left for the reference to take out. Not tried.

**Attempt 2 (the model bench, re-cut ring).** The model bench passes N = 16's band (no search),
asks for 100 steps a cycle and kicks 5 cycles apart (the fewest measure/isf.py can read: 3
edges before a kick and 3 from its second edge after, all between its neighbours). At tt the
three transients took 92, 67 and 80 s of analysis with other benches running, and the charge
sizes agreed within 1.25 % (0.12 % at ss_hot; 2.87 % at ff_cold at 160 steps a cycle). At ff_cold the reference run stopped at 0.31 ns
at 100 steps a cycle (ngspice's time step collapsed at vdd; at 2 ps a step, about 127 a cycle, it stopped at 1.6 ns;
at 1.6 ps, 159 a cycle, it ran whole), so there the bench makes the run again at 160 steps a cycle. The hand-run
bench (benches/isf.tcl) keeps its defaults, 200 steps and 6 cycles. See also
doc/failures/model-cost.md.
