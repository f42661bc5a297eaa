# Regulator bench: its cost against an aim of 3-4 core-minutes a corner

**What failed.** The regulator bench cost 5.0-6.8 core-minutes a corner (its cpu_s figure)
against an aim of about 3-4, with the whole CI to fit 45 minutes on 8 cores. Its cost figure
summed ngspice's "Total analysis time", which is wall time: on this tree before the change
(`signoff sim signoff/fcpll.toml regulator --corner C`, the machine at a load of 15-25 on 8
cores) it read 513 / 374 / 513 s at tt / ss_hot / ff_cold, while the whole signoff process
used 346 / 266 / 340 s of CPU (user and system).

**Cause.** Eleven ripple runs of 32 ns (the nominal and ten seeds) and a line run of 38 ns,
each with the running ring as the load. Every run is bound by its largest step: 99.8 % of the
nominal ripple run's 6411 steps sat at the 5 ps cap (tt), so the tight tolerances (reltol
1e-4, vntol 1e-7) cost nothing more.

**Attempts** (the nominal ripple run's deck at tt, CPU time from /usr/bin/time, the bench's
own measurement of the rejection):

| largest step, solver | CPU s | steps | 50 MHz rejection, dB |
|---|---|---|---|
| 5 ps, default (the bench before) | 27.7 | 6411 | 39.07533 |
| 5 ps, KLU | 26.8 | 6411 | 39.07536 |
| 7.5 ps, KLU | 17.7 | 4279 | 39.07534 |
| 10 ps, KLU | 18.0 | 3478 | 39.07541 |

The line run at 7.5 ps (default solver) gave 38.2785 dB against 38.2784 at 5 ps. With KLU in
the whole bench at tt, the line run's operating point with the ring running converged where
the default solver's does not, so the ring started at once instead of at 0.2 ns and the line
rejection read 38.67 dB against 38.28: the start, not the step, moved it.

At ff_cold the ring runs faster and the steps are bound by the error control, not by the
cap: with 7.5 ps the nominal ripple run took 5096 steps (median 6.2 ps) against 6422 at 5 ps,
and its CPU time did not fall. reltol 3e-4 there cut the run's CPU time from 29.1 to 23.0 s
with the rejection within 2e-5 dB, but reltol 2e-4 lost the run's operating point, and in the
whole bench reltol 3e-4 changed which runs found their operating point with the ring running
(7 fell back to the ring's start at 0.2 ns at ff_cold against 1 before; at tt the line run's
was found, and the line rejection read 38.67 dB against 38.28): not kept.

**Fix.** 7.5 ps largest step, default solver, reltol 1e-4 as before. The cost figure cpu_s is
now ngspice's CPU time (user and system, /usr/bin/time) summed over the runs; analysis_s
keeps the old sum.

**Result.** `signoff sim signoff/fcpll.toml regulator --corner C`, schematic, ten seeds;
before on this tree at a machine load of 15-25 on 8 cores, after at 7-10 (the same work costs
more CPU on a busier machine: the unchanged spur bench read 8.11 and 7.11 core-minutes at tt
on the two):

| | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| psrr_50mhz_db (worst of eleven) | 38.51 | 38.51 | 37.72 | 37.72 | 37.24 | 37.24 |
| psrr_50mhz_nominal_db | 39.08 | 39.08 | 38.53 | 38.53 | 38.09 | 38.09 |
| psrr_50mhz_mean_minus_3sigma_db | 37.60 | 37.60 | 37.31 | 37.31 | 36.16 | 36.16 |
| line_rejection_db | 38.28 | 38.28 | 46.57 | 46.57 | 37.16 | 37.16 |
| cpu_s, ngspice CPU (after only) | | 231.3 | | 186.8 | | 328.7 |
| CPU of the whole signoff process, s | 346 | 244 | 266 | 189 | 340 | 331 |

**State.** 3.9 and 3.1 core-minutes at tt and ss_hot, within the aim; 5.5 at ff_cold, over it,
where the step is set by the ring's own edges. Next, if needed there: fewer seeds' runs from
a settled start (each ripple run spends 12 of its 32 ns settling).
