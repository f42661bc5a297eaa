# bandbank: 25 % overlap at ss_hot against the range at ff_cold

**What failed.** With a 12 fF unit the top band step at ss_hot was 5.8 % of frequency while
ff_cold's step was only 3.0 %: sizing the unit for the range at ff_cold (band 31 at 0.2 V
under 2.6 GHz) made the top step at ss_hot larger than 0.75 of its band's span (about 8.6 %),
and sizing for the overlap left ff_cold's lowest band near 2.9 GHz.

**Cause.** The bank's ideal capacitors scale with cfac (1.2 at ss_hot, 0.8 at ff_cold) while
the node's own capacitance is MOS, which grows at ff_cold (lower Vt, more of the swing in
inversion): the relative step at ss_hot is about 1.9 times that at ff_cold. Kvco/f0 was also
lowest at ss_hot (0.23 /V with an slvt fixed foot), which narrowed the bands there.

**Fix.** The fixed head and foot in rvt, so that the fixed part weakens at ss like the
controlled part: Kvco/f0 0.29 /V at ss_hot, 0.33 at ff_cold (band spans 8.6 % and 10 %);
the unit set to 15.5 fF, the node load to place band 0 near 5 GHz at ss_hot. Top-band overlap
27 % at ss_hot; the range is 2.66 GHz (ff_cold, 0 C) to 4.95 GHz (ss_hot, 100 C), about 2 %
short of the 2.6-5.0 GHz aim at each end and 10 % inside the hard limits (3.0, 4.5 GHz).
A wider range needs a smaller cfac-driven disparity (part of the node capacitance as ideal C
would widen the corner spread more than it narrows the disparity), not more bits.
