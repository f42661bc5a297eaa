# regulator: line rejection below 34 dB with the passives against the devices

What failed: the regulator bench misses the specification's line rejection aim (at least 34 dB,
a stretch row that gates nothing) at both passive crossings. Regulator bench by `make crossings` on the tree with the ring's
steered heads (commits 44f322e, 76778b2 and 77022b6, the same design; signoff sim, schematic; rejection
at the worst of ten seeds; on the ring before the steered heads, 10b2855, the figures agreed
within 0.02 dB):

| crossing | trim code | vref (V) | vreg (V) | vreg - vref (mV) | 50 MHz (dB) | line (dB) |
|---|---|---|---|---|---|---|
| slow devices at 0 C | 3 | 0.5522 | 0.5493 | -2.89 | 38.08 | 35.98 |
| fast devices at 100 C and 0.665 V | 5 | 0.5561 | 0.5632 | +7.15 | 32.53 | 41.93 |
| fast devices with R and C x1.2 | 7 | 0.5390 | 0.5300 | -9.02 | 35.20 | 32.48 |
| slow devices with R and C x0.8 | 1 | 0.5558 | 0.5667 | +10.83 | 29.32 | 33.68 |

At the corners the line rejection is 36.85 dB at ff_cold, 38.57 at tt and 46.54 at ss_hot
(clean-clone CI of f8ff97f), and the 50 MHz stretch aim of 47 dB is missed everywhere.

Cause: the feed-forward injector's null moves with its own current, which the regulator's
bias (a copy of the bias core's current) sets, and with the pass device's gds/gm (the design
failure note on the regulator's feed-forward transconductor). The bias core's current goes as
about rfac^-1.6, so the passives against the devices move it most. With R x0.8 and slow devices the core runs at about
twice its ss_hot current (15.6 against 7.9 uA at 0 C, V(nr)/Rb from the bias bench's nodes),
with R x1.2 and fast devices at about half its ff_cold current (6.4 against 11.6 uA). At fast
devices with R x1.2 the trim is also at its top code and vref stays 11 mV below 0.55 V (the
design failure note on the bias block's drift at the crossings). That the cancellation's
detuning carries the line figure is a reading of these runs, not isolated by a separate run.

Operating points: on the tree before the ring's re-design (41a034d) the bench stopped at two
crossings, because ngspice found no operating point (a singular matrix at the inner nodes of the
ring's MOS capacitors): the seeds' nominal point at slow devices and 0 C, and the line run's
start at fast devices with R x1.2. On the merged tree both converge at once. At fast devices
with R x1.2 the seeds' nominal point still needs the bench's own fall-back (the regulator's
point as a .nodeset), and it converges there, so the bench is unchanged.

The ff_cold corner itself: with the ring's steered heads the bench's nominal point (the seeds'
.nodeset) converged at none of its steps: from 0 V with the ring running and disabled, from the
regulator's own point, and with 1e10 and 1e9 shunts (singular at the MOS capacitors' inner
nodes, then "timestep too small" at vdd in ngspice's transient operating point), so the two
stretch rows had no figure there. ripple_s0 and the line run reach their start only at the 1e9
shunt with the ring disabled and enabled at 0.2 ns. Fix (bench): a last step, a ramped start
of the same chain (VDD from 0 V, held 10 ps and ramped in 1 ns, the ring disabled, 10 us by
gear, as the start-up bench's first run) whose last node voltages are a .nodeset; from it
Newton finds the operating point with the ring running at once (by hand on the failing deck,
1.9 s with gmin stepping; with the ring disabled 0.06 s), and that converged point is used, so
the circuit and the rows' definitions are unchanged. The ramp ends with vreg at 0.5518 V, the
point with the ring running at 0.5526 V. signoff sim, regulator bench, ff_cold, on 60674e2
(schematic): regulator_psrr_50mhz 36.82 dB at the worst of ten seeds (seed 19; nominal 37.70,
mean - 3 sigma 35.77), missed against the 47 dB stretch aim; regulator_line 37.32 dB, met
against 34; trim code 5, vreg 0.5526 V, offset -3.81 mV (worst seed -6.44). It costs 12.8
core-minutes (CPU of the signoff sim call); by ngspice's own analysis times about 5.5 of them
go to the steps that fail before the ramp (ripple_s0 and the line run through four failed starts
each, about 22 s each; the nominal point through five, about 280 s) and 0.7 to the ramp.
On the merged tree (bac9baa) the same bench gives the same figures in 10.1 core-minutes.

Not mended: the regulator is not a block of this change, and the cancellation's tracking is
the open item regulator_psrr_ss_hot. Listed under the pending row `crossings`.
