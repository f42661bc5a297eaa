# ring (tuning bench): long time steps and `uic` broke the runs

**What failed.** (1) Runs started with `uic` and with 5 ps steps for the slow bands aborted
with "timestep too small" (reported on vctrl or on an enable net). (2) With `.ic` on the
ring nodes and the outbuf cells on every node, the operating point needed gmin and source
stepping (5-6 s a run), which made 64 runs too slow.

**Cause.** (1) At 5 ps the sharp edges of the ring and its loads lose Newton convergence;
`uic` also starts the bank's plates and the filter at 0 V, far from their state. (2) The
forced ring nodes fight the 480-fin stages during the operating point.

**Fix.** No `uic` and no ring `.ic`: each run's operating point is the disabled ring (its
enable clamps hold one differential edge pending; the operating point then converges at
once), and the ring is enabled 10 ps into the run, which is also how it starts in the
product. From that start 5 ps steps converge (capped at 5 ps, and >= 50 steps a cycle);
about 3.3 s a band.

**Later, with the real chain.** When the bench moved from an ideal vreg to the bias, ladder,
ldo and output buffers, the chain's operating point failed again (the buffers' level-shifter
latches, with the ldo's bias node reported as the trouble). Fix: each run takes the operating
point of the chain with the buffers stood in for by resistors (the ring enabled at its
metastable point, so the regulator already carries its load), then starts the transient from
`uic` with every one of those nodes set and the ring in its clamp pattern; the buffers start
from 0 V and settle within the first cycle. The step is capped at 1.5 ps: at 2 ps and more
the first band at ff_cold, 0 C stalled the time step a fraction of a nanosecond into the run.

**Later still (CI run of this landing).** At tt, 0 C the operating point of band 3 at vctrl
0.20 V did not converge with the ring enabled, and the bench fell back to a start from the
disabled ring; that run read 5.03 GHz where its neighbours put band 3 near 4.68 GHz, and the
band-overlap figure came out -44 %. A start from the disabled ring read the same 5.03 GHz with
40 ns more before the window, so it is not a settling tail (cause not found). Fix: the fallback is
now the operating point of the band before, at the same vctrl, given as a .nodeset; a run that
converges neither way fails the bench rather than print a figure from a start that reads wrong.

**Later (the bench's cost).** The 1.5 ps cap was tried again after the buffers' output stage
went back to 8 + 8 fins. At ff_cold, 2-3 ps still stopped at vdd (runs by hand). The cause was
trap ringing, from step to step, on the load inverter's output (only cwire on it) and on the
buffers' rail nodes, not the output stage. With the gate of a like stage, 1.4 fF x cfac, on
that output, 3-4 ps run at ff_cold and the frequency does not move at 1.5 ps. The caps are now
6 / 4 / 3 ps at ss / tt / ff, and a run that stops is made again at half the step
(doc/failures/tuning-cost.md).
