# supply: bench cost above its 3-4 core-minute aim

**What failed.** The supply bench was to cost about 3-4 core-minutes a corner with the same
figures (within 0.1 ps). It cost 9.15, 9.78 and 9.58 core-minutes at tt, ss_hot and ff_cold
(`signoff sim signoff/fcpll.toml supply --corner C` on commit 4e6b63e, cpu_s 548.8, 586.7 and
574.7, the machine shared under a load of 9-13 on 8 cores), and 8.42, 8.35 and 9.07
core-minutes with the one change that held, the coarse run without band 24 (commit d20bd02,
cpu_s 505.4, 501.0 and 544.1; every figure the same at every corner). The aim is not met.

**Where the time goes.** Three whole-IP transients, each paced by the 1.5 ps largest step: the
coarse band run (11.6 ns, 7781 points, 113 s of analysis at tt), the curve run (18.8 ns, 12599
points, 192 s) and the ripple run (30 ns, 20030 points, 271 s, 4.0 Newton iterations a point).
About 90 % of each run's analysis time is device evaluation (ngspice's load time).

**Attempts.** KLU was run side by side with the default solver on the same decks (tt), so
that both saw the same load.

| lever | effect | figures | kept |
|---|---|---|---|
| coarse run without band 24 (its last step) | 1600 fewer points, the coarse run 21 % shorter | the steps before it are the same run: band, lock point and every row unchanged | yes |
| KLU, ripple run | 134204 Newton iterations against 80972 for the same 20030 points: 423 against 278 s | jitter_pp_ps 1.7998 against 1.7999 ps | no: 52 % slower |
| KLU, coarse run | the same points and iterations: 79.0 against 80.7 s | the same | no: 2 % |
| reltol 1e-3 with KLU, ripple run | 127683 iterations against 134204 at 1e-4 with KLU | jitter_pp_ps 1.787 against 1.800 ps, ck0 rising 1.105 against 1.124 ps | no |
| a shorter ripple run (settling less than 10 ns) | up to a third of the ripple run | the row moves (below) | no |
| shorter steps in the band runs | up to half of the band runs | the lock point moves (below) | no |

**Why the runs cannot be shorter.** The ripple run's figure still depends on where its one
ripple cycle starts. Measured on the same tt waveform from 8 ns instead of 10 ns, jitter_pp_ps
reads 2.86 ps against 1.80; from 6 ns, 5.19 ps. At ss_hot it reads 3.24, 3.11 and 2.96 ps from
8, 9 and 10 ns. The start kicks vctrl: at tt it averages 0.3575 V over the first 2 ns where the
run sets 0.3469 V, and falls back through R1 and C2 (about 2.8 ns), still 0.15 mV between 10
and 14 ns; at ss_hot vreg still rises 1.1 mV over the measured cycle. So the 10 ns settling
cannot be cut, and the figure at 10 ns may itself hold some of that tail.

The band runs' frequencies drift over each 2.4 ns step after a band change: band 0 after
band 16 reads 4.09 GHz from 0.35 to 0.9 ns into its step and 4.89 GHz from 1.2 to 2.38 ns at tt
(the bank's switched-off plates settling), and the curve's first level after the neighbours
moves by 0.3 %. Shorter steps would move the lock point, Kvco and the band choice.

**Next step.** Start the ripple run with vctrl and the filter's inner node where they sit
after the ring's start (measured once at the corner), so that the run settles in a few
nanoseconds, and check the figure against a run settled for longer than 10 ns. Not tried.

## Three tone cycles and the bench's own loop

The design review of the corners (R22) asked for the tone over at least three 50 MHz cycles
after a drift check, the regulator at its worst seed and the loop measured by the bench
(doc/failures/supply-window.md). The lock point now comes from ring copies on a forced vreg
(band scan, then five vctrl levels of the band, 1.8 ns each) instead of two whole-IP
staircases, and the regulator's seeds from AC runs; the pump run, C(vctrl) and the operating
points are short. These parts cost 196 s of CPU at tt (ring copies 29 s, eleven seed AC runs
including one retried operating point 45 s, pump 37 s). The ripple run is the rest: with 30 ns
of settling it is 90 ns of the whole IP at the 1.5 ps largest step, about 10 s of CPU a
nanosecond, so the bench costs more than before, not 3-4 core-minutes. With 5 ns of settling
(65 ns) it counted 15.0 core-minutes at tt; with 10 ns (70 ns) 16.0 at ss_hot (cpu_s 900.8 and
958.8, both stopped by the drift check; machine load 6-7 on 8 cores). With 30 ns it counted
19.1 core-minutes at ss_hot (`signoff sim signoff/fcpll.toml supply --corner ss_hot`, commit
10fa652, cpu_s 1144.4), and passed the check (0.553, 0.603 and 0.604 ps, 8.6 %).

| lever | effect | figures | kept |
|---|---|---|---|
| largest step 3 ps, ripple run (tt) | stops at 1.34 ns, "timestep too small" at vdd (0.1 ohm and 10 pF make a 1 ps node) | none | no |
| largest step 2 ps, ripple run (tt, the 30 ns deck of commit 22bdada) | 242 against 307 s | p0's TIE 1.035 against 1.034 ps, but ck0 rising 0.910 against 1.061 ps and falling 1.482 against 1.327 (a cubic crossing gives the same gap, so it is the integration, not the reading) | no |
| vctrl held for the first nanosecond | vctrl flat from 0.3 ns | removes the 14 mV kick and its 3 ns tail | yes |
| a start with the regulator at the running load and the bank's plates settled | would cut the 30 ns of settling to a few | not tried | - |

## Two runs and their difference

The bench now runs the whole IP twice from the same start, with and without the ripple, and
reads the difference (doc/failures/supply-window.md). The difference settles from about
1.5 ns, so each run is 4 ns of settling and three 50 MHz cycles (64 ns) instead of 90 ns.
Two of them are 128 ns of the whole IP against 90 ns before, so the bench costs more, not the
8-10 core-minutes a corner that CI needs. The aim is not met.

| run | what it cost |
|---|---|
| development deck at tt, quiet, 66 ns, every node kept (tree of 6be2110) | 776 s of CPU, 44030 points: 11.8 s a ns |
| development deck at tt, rippled, the same | 617 s of CPU: 9.3 s a ns |
| ff_cold, rippled, 64 ns (first ff_cold run, db1b6fc) | 693 s of analysis, 42698 points: 10.8 s a ns |
| ff_cold, the first run's whole bench (band walk to band 9, four curves) | 1789.8 s: 29.8 core-minutes, stopped at the lock-point check |
| ff_cold, the rerun (dd73140, band 6, no walk) | about 25 minutes of wall time for one ngspice at a time; its cpu_s was lost when the next `signoff sim` emptied the run folder |
| tt (1f8cd79, the final tree, band 3) | 1386.8 s: 23.1 core-minutes |
| ss_hot (dd73140, band 1) | 1387.2 s: 23.1 core-minutes; rippled 590 s and quiet 627 s of analysis, 42696 points each (9.2-9.8 s a ns) |

The machine ran 7-8 other ngspice processes beside these runs, so the CPU seconds a
nanosecond spread by about 25 %. Everything before the two runs (trim, band scan, eleven AC
runs of the regulator's seeds, the lock point's copies, C(vctrl), the pump run and the
operating points) costs about 160 s at tt (ring copies 74 s, seeds 42 s, pump 32 s). The runs
keep only the written vectors now (`.save`), but its saving was not measured on its own.

**Why it cannot be much cheaper this way.** Three tone cycles are 60 ns of the whole IP in
each run. The whole IP is about 735 BSIM-CMG devices, at the 1.5 ps largest step that the
buffers' TIE needs (a 2 ps step moved ck0 rising by 14 %, in the table above) and about
four Newton iterations a point. So one run costs about 10 minutes and two cost about 20. The
parked detector, pump and comparators are 232 of those devices, but they are the IP's own
load on vctrl and VDD and stay in the run.

**Next step.** One run instead of two, started with the three slow nodes at their running
values: vreg at the running load (about 15 ns of tail), the bank's off plates (about 30 ns),
and the fixed head's filtered gate zhf, whose step at the start is not yet understood. That
would bring the bench to about 13 core-minutes. The difference of two runs would still be
needed, once at each corner, to show that the single run reads the same tone. Not tried.
