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
