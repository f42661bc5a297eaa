# divn: no DC operating point

What failed: the first divider deck stopped at t = 0 ("Transient op failed, timestep too
small", every node NaN). div2 alone reached an operating point only through the transient
op; divn never did.

Cause: with the clock stopped at 0, every TSPC stage-3 node (x0..x4) floats (both its
clocked pull-down and its pull-up are off), and the cross-coupled level shifter is
bistable behind it; Newton has no unique answer to converge to.

Fix: the benches start the transient with `uic` (all nodes from 0, supplies on at t = 0)
and let the running clock and the held reset set the state; rstb low flushes the shift
register within 5 clock edges. Integrators: run the loop deck with `uic` or give the
x0..x4 nodes of divn an `.ic`; an operating point of a clock-stopped divider has no meaning.
