# quadrature: the bench's return check stops it at slow devices and 0 C

What failed: the quadrature bench at slow devices and 0 C (`signoff sim ... quadrature --corner
ss_hot --at temp=0`, make crossings on commit 3850f60, the tree with the ring's steered heads,
schematic) exits 3 with no figure. At 4.0 GHz it ran (band 1, vctrl 0.404 V, vreg 0.5626 V,
30 seeds; the nominal spacings 89.960-90.036 deg and the return segment 89.969-90.029 deg). At
4.5 GHz the only band that reaches it is band 0, at vctrl 0.496 V, 4 mV below the top of the
0.20-0.50 V window (band 0 gives 4.4913 GHz at 0.491 V). Its 30 seeds ran (their spacings within
89.8-90.2 deg), but the nominal segment run again after them read 0.106 deg away from the first,
against the bench's own limit of 0.1 deg, so the measurement stopped.

Cause: not isolated. The figure that stopped it is the repeatability of one settled run, not the
spacing error itself, and the lock point lies at the window's top, where the ring's gain to
vctrl and its settling are least favourable. It costs 10.0 core-minutes (CPU of the signoff sim
call) and was not run again. Listed under the pending row `crossings`.
