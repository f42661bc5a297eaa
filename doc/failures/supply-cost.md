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

## One run, started with its slow nodes at their running values

The bench now runs the whole IP once, with the ripple, and reads every edge sequence against
its own ideal clock (a quadratic in the edge count fitted jointly with the 50 MHz tone), after
the drift check on the ring's tone over the three cycles. The start is made settled instead
of cancelled:

- the load: a 3 ns quiet run of the whole IP from the operating point at the lock point, with
  a 0 V source between the regulator and the vreg net (in the bench's own copy of the top
  level), gives the load current that the running ring, bank, buffers and dividers draw
  (3.539 mA at tt against 3.076 mA at the operating point, where the ring sits at its
  metastable point and the buffers and dividers are stood in for); the operating point is then
  taken again with the difference drawn from vreg, so that the regulator starts at its running
  load (vreg 548.63 mV at tt);
- the bank's plates: the bank alone on that vreg, its eight ring nodes driven by their
  waveforms over the short run's last period (repeated), for 60 ns; each plate starts at its
  running mean plus its slope on its ring node times the node's offset from its mean (the off
  plates of band 3 at tt: 517.5-521.0 mV, slope 0.984-0.988, against 548.6 mV at the
  operating point with the ring nodes in their start pattern);
- the holds: a `uic` start kicks every node in its first femtoseconds (the devices' charges
  start from zero: 97 A through the 0 V source at the first time point of a development run).
  A node behind a long time constant keeps the kick. Held for the first nanosecond (ramped
  off from 1.0 to 1.1 ns) at the start values: vreg, the regulator's tail gate and vref
  filter, the ladder's taps and iref, the bias block's filtered nodes, the pump's dump node,
  the fixed head's filtered gate zhf, the bypass's delayed enables ed and e1, and every plate
  (at its running relation to its node), besides vctrl as before.

**What the kick did before.** In the old start, zhf rose about 2.5 mV in the first 0.25 ns
(318.0 mV at the operating point, 320.6 mV then) and stayed behind its 8 us filter, so the
fixed head ran about 3 mV short of its Vsg for the whole run; ed rose from 548 to 701 mV.
The ring copies of the band scan and the lock point start the same way, so both ran about
2.5 % slow at tt and agreed with each other. With zhf, ed and e1 held for the first 0.5 ns in
the copies (the bench's own band scan and lock point; the spur bench's scan, which shares
the procedure, is unchanged), band 3 reads 4.0408 GHz at 0.35 V against 3.9432 GHz before,
and 4.0 GHz lies at vctrl 0.3174 V against 0.3925 V (`signoff sim`, supply, tt, the tree of
bd942b3). A development run of the whole IP from the old lock point with the holds ran at
4.1076 GHz where the old start ran at 4.0065 GHz. So the old bench read its row about 2.5 %
off the lock point that the settled ring has; the same kick is likely in the other benches'
copies and whole-IP starts (spur, model, loop), which were not changed here.

**The check at tt.** `FCPLL_SUPPLY_CHECK=1 signoff sim signoff/fcpll.toml supply --corner
tt` on the tree of bd942b3 with 3 ns of settling (63 ns; the commit settles 10 ns) ran the
rippled run and the same deck without the ripple (schematic, band 3, vctrl 0.3174 V,
f0 3.987 GHz, worst seed 19). The quiet run's own tone cycles, the measure of the start's
tail, read 0.113, 0.008 and 0.010 ps against 1.717, 0.734 and 0.408 ps for the old start
(the clean-clone CI of 3d0ffe8). The single run's drift check stopped the bench, as it must:
0.312, 0.374 and 0.380 ps (19.1 %), the first cycle still in a tail of about 3 ns (vreg
settles 80 uV after the holds let go, the short run's load current being about 1 % off).
Read over the same window anyway:

| figure (ps pp unless named) | single run | difference of the two runs |
|---|---|---|
| p0 | 0.784 | 0.770 |
| ck0 rise / fall | 0.863 / 1.084 | 0.893 / 1.131 |
| ck90 rise / fall | 0.871 / 1.104 | 0.887 / 1.132 |
| divider delay | 0.190 | 0.185 |
| vreg at 50 MHz (mV) | 0.2327 | 0.2329 |
| jitter_pp_ps (1/(1+G) 1.132, H 0.133, Icp 83.8 uA, Kvco 1.287 GHz/V) | 1.275 | 1.306 |

The single run reads 0.031 ps less than the difference; on p0 alone, from 10 ns to the run's
end (2.65 cycles), 0.756 against 0.737 ps. The bench now settles 10 ns (70 ns), where the
quiet run's tone on one cycle is 0.012-0.015 ps.

**Cost** (the same check run, a load of 11-12 on 8 cores): the short run 45.5 s of analysis,
the bank 44.8 s, the rippled run 894.7 s (63 ns, 14.2 s a ns), the quiet check run 813.1 s;
cpu_s 2077.2 for the whole bench with the check, so about 1264 s (21.1 core-minutes) without
it, against 1675.7 s (27.9) for the two-run bench in the clean-clone CI of 3d0ffe8.

| lever | effect | figures | kept |
|---|---|---|---|
| one rippled run instead of two, started settled (running load, plates from the bank's run, holds) | the quiet run goes; 90 s for the short run and the bank | tail on the quiet run 15-70 times smaller; single 1.275 against 1.306 ps (tt) | yes |
| 3 ns of settling | 63 ns | the drift check stops the run (19.1 %) | no: 10 ns |
| holds in the lock point's copies | the copies run where the settled whole IP runs | band 3 4.041 against 3.943 GHz at 0.35 V (tt) | yes |
| start values for the device-internal nodes (`#di`, `#t`) in `.ic` | none: the first time point is the same to the last digit | - | no |
| the bank's run 30 ns | 40.7 s at ss_hot | the largest plates settle with about 6 ns at ss_hot: m4p1 still moved 0.92 mV between the halves of the last quarter, and the bench stopped there (`FCPLL_SUPPLY_CHECK=1 signoff sim ... --corner ss_hot`, bd942b3) | no: 60 ns |

**ss_hot** (`signoff sim signoff/fcpll.toml supply --corner ss_hot` on commit 4c3511d,
schematic, the single run alone): band 1, vctrl 0.2657 V (4.0 GHz on the held copies; band 1
read 4.1255 GHz at 0.35 V, 4.0696 GHz on the old copies), f0 3.959 GHz, worst seed 12
(39.47 dB against 40.44 nominal), load 3.130 mA running against 2.710 mA at the operating
point, vreg 559.76 mV. The drift check passed at 5.9 % (0.3166, 0.2992 and 0.2986 ps: the first
cycle still reads about 6 % high). jitter_pp_ps 1.049: p0 0.522, ck0 0.696 / 0.942, ck90
0.683 / 0.940 ps (rise / fall), the divider delay 0.085 ps, vreg 0.2407 mV at 50 MHz
(38.39 dB), vctrl 0.292 mV, Icp 73.3 uA, Kvco 1.201 GHz/V, 1/(1+G) 1.104, H 0.104. The
two-run check was not run at this tree: the difference of two runs from this start is shown
at tt only. The two-run bench of the clean-clone CI read 1.054 ps at ss_hot at its own lock
point (vctrl 0.3112 V on the copies that the kick slowed). The bench cost 16.8 core-minutes
(cpu_s 1005.75, a load of about 9 on 8 cores): the short run 37.5 s and the bank 93.5 s of
analysis, the rippled run 706.4 s (70 ns, 10.1 s a ns), everything before them about 170 s.

**ff_cold** (`signoff sim signoff/fcpll.toml supply --corner ff_cold` on commit 65a5b14, the
tree merged with main, schematic, the single run alone): trim 5, band 7, vctrl 0.3668 V,
f0 4.064 GHz (1.6 % above the lock point: the copies' plates start unsettled, which reads
them slow), worst seed 19 (36.72 dB against 37.48), load 4.447 mA running against 3.826 mA,
vreg 551.46 mV. The drift check passed at 3.0 % (0.4462, 0.4343 and 0.4333 ps).
jitter_pp_ps 1.249: p0 0.929, ck0 0.915 / 1.066, ck90 0.916 / 1.067 ps, the divider delay
0.287 ps, vreg 0.2911 mV (36.74 dB), Icp 102.9 uA, Kvco 1.181 GHz/V, 1/(1+G) 1.133,
H 0.142. No two-run check at this corner either (the two-run bench of the clean-clone CI read
1.216 ps at its own lock point). Cost 16.9 core-minutes (cpu_s 1013.06, a load of about 13):
the short run 31.3 s, the bank 68.6 s, the rippled run 740.3 s.

**Not met.** The aim of 10 core-minutes a corner is missed: 16.8 at ss_hot and 16.9 at
ff_cold (the best measured), about 21 at tt (estimated above from the check run on a load of 11-12), against
26.6-29.0 for the two-run bench in the clean-clone CI. The rippled run alone is 70 ns of the
whole IP at the 1.5 ps step, 10-14 s a ns, so 12-16 minutes whatever comes before it.

**Next step.** (1) The parked detector and window comparators are 200 of the IP's 735
devices, evaluated at every time point; stand-ins that keep what they put on fb, vctrl, VDD
and the pump's switch gates (their input and output devices) would take about a quarter off
the run, and must be shown to read the same at each corner. (2) The short run's load current
is about 1 % off (vreg still settles 80 uV after the holds let go at tt), which is what the
10 ns of settling wait for; a second operating point from the current of the first few
nanoseconds of the run itself, or the plates held in the short run, would let it settle in
about 3 ns (7 ns less). (3) The bank's run (45-94 s) could start its plates near their mean.
Not tried.
