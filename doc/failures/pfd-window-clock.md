# pfd: inwin never set (window clock swallowed)

**What failed.** inwin stayed 0 for every phase offset, including zero.

**Cause.** The flip-flop's clock was (up OR dn) delayed through 3-stack starved inverters;
at small offsets that pulse is only about 40 ps wide (first edge to reset), and the slow
stages filtered it out, so the flip-flop got no edge. A second slip: inwin was taken from
the slave's inverted node, so once clocked it read NOT(XNOR).

**Fix.** Clock from the first *input* edge, OR(ref, fb) from the input stages (2 ns wide,
cannot be swallowed), delayed by four starved stages (2 rvt + 2 lvt: window about 62 ps at
tt); inwin buffered from the slave's true node. Window measured by a sweep of offsets:
about 43-55 ps at ff_cold, 62 ps at tt, 75-80 ps at ss_hot.
