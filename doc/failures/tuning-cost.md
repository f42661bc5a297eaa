# tuning: the bench's cost (aim of 3 core-minutes a corner and temperature not met)

**What failed.** The tuning bench cost 8.6-12.6 core-minutes a corner and temperature (six
runs under signoff, and six more for the planted bank fault). The aim was at most 3, with every
figure within 0.3 % (frequencies), 0.005 V or one point of ratio of the bench before. After
this round it costs 2.9-5.7 CPU-minutes a corner and temperature (25.1 for all six), on a
machine shared by eight jobs. So the aim is not met at tt or ff_cold, and some figures moved
by more than that tolerance, for the reason given below.

**Where the time went** (runs by hand on one band at a time, schematic): 92 % of a transient is
device evaluation (matrix load 8.7 s of 9.5 s at ss_hot, 0 C, band 0, 0.20 V; factor 0.34 s),
so `.options klu` changed little (19.6 against 20.9 s of CPU over six runs, with the same time
points). The 1.5 ps step cap set the time points (684 for that run). Each band's operating
point took 0.4-15 s, mostly in gmin and source stepping. At ss_hot, 0 C, bands 16-31 at
0.20 V ran slower than the plan's window, so each ran twice.

**Attempts.**
1. Larger steps (runs by hand, the frequency against the 1.5 ps run). At 3 ps: -0.04 % at
   ss_hot, -0.08 to -0.10 % at ff_cold band 0, half the time points. At ff_cold, 2, 2.5 and 3 ps
   stopped ("timestep too small", trouble at vdd). The load inverter's output (the clock
   driver's input stage, with only cwire on it) and the buffers' rail nodes rang from step to
   step under trap, by 20-30 mV either way. Past the rail, the devices' source and drain
   swapped, and Newton then failed at every shorter step as well. These did not cure it:
   method=gear (which also read -0.16 % at 3 ps), xmu 0.3 and 0.4, trtol=1, no decoupling
   capacitor, and a 1 ohm supply. A load of 1.4 fF x cfac on that output cured it. That is the
   gate of a like 16 + 16-fin stage at its rails (measured by .ac at tt), and it stands in for
   the clock driver's next stage. At 1.5 ps the load left the frequency unchanged (5.564690
   against 5.56469 GHz, ff_cold, 0 C, band 0, 0.50 V). With it: 3 and 4 ps ran at ff_cold, and
   4.5 ps stopped there at 0 C (band 31, 0.20 V). At tt, 0 C, 6 ps stopped (bands 12 and 20 at
   0.50 V). At ss_hot, 100 C, 8 ps ran on the two runs tried (-0.04 and -0.07 %). Kept: at most
   6 / 4 / 3 ps at ss / tt / ff, and 1/50 of the band's fast-end period. A run that stops is
   made again at half the step, down to 1.5 ps; in the final runs none stopped.
2. reltol 2e-3, or vntol 1e-5 with abstol 1e-10: 2-3 % fewer iterations. Not kept.
3. The window. The bench before measured the rising edges between one and four slow-end
   periods after the start. The ring's second period is up to 0.5 % short (cause not
   isolated; the buffers start from 0 V behind their 0.5 ns AC coupling). Whether the window
   held it depended on where the second edge fell against the fixed opening, and that changed
   from point to point. At
   ss_hot, 100 C the 0.45 V runs of bands 4 and 5 held an extra, later period. That alone made
   kvco_ratio_max 1.0656 there: the same waveforms measured over two periods from the opening
   give 1.0437, and the new bench gives 1.0471. At ff_cold, 100 C the 0.45 and 0.50 V runs of
   bands 15-17 opened after the second edge, while their 0.25 and 0.35 V runs held it. Two
   periods from the opening made that worse (kvco_ratio_max 1.148 from the same waveforms),
   so it was dropped. Kept: each run is saved from its start, and its frequency is its third
   period counted from the start (the same period in every run). The run ends 0.3 period past
   its fourth rising edge. That end is placed from the runs already made: the band before at
   the same level, or the band's own ends for the inner points, with the edges scaled by the
   period. A run that ends short is made once more, 1.5 periods longer; none ended short.
4. Operating points. First try: a .nodeset from the band before, then from nothing. Second
   try: all 32 points in one ngspice run, altering the band bits. That was worse: 105 s at
   ss_hot, 0 C, where 9 bands needed source stepping, and the printed points came interleaved
   with the next point's warnings in the log. Kept: the first try, with the bank's nodes
   guessed from the last point where their bit had the same state. The operating points
   agreed with the separate runs of the bench before to the printed digits (ss_hot, 0 C,
   bands 6-9). They still cost 0.6-1.1 minutes at 0 C (gmin and source stepping after a
   singular first Newton step at the ring's internal nodes) and 0.05-0.09 at 100 C.

**Result** (signoff sim, schematic, on the commit that adds this note's bench; the bench
before by signoff sim on an unchanged copy of the same tree, ff_cold from a run of the same
tree):

| corner, temp | CPU min (before: ngspice analysis min) | runs | fmin / fmax GHz | overlap % | step V | kvco ratio | Kvco GHz/V | Kvreg GHz/V |
|---|---|---|---|---|---|---|---|---|
| ss_hot, 0 | 3.69 (21.09) | 83 | 1.0311 / 4.5649 (1.0317 / 4.5723) | 25.90 (25.46) | 0.2250 (0.2260) | 1.0177 (1.0180) | 1.5432 (1.5492) | 6.132 (6.262) |
| ss_hot, 100 | 2.90 (16.64) | 86 | 1.1077 / 4.6842 (1.1104 / 4.6831) | 20.13 (21.14) | 0.2413 (0.2386) | 1.0471 (1.0656) | 1.4115 (1.4144) | 3.979 (3.883) |
| tt, 0 | 4.53 (14.82) | 95 | 1.3597 / 4.9853 (1.3604 / 4.9919) | 42.65 (42.95) | 0.1750 (0.1741) | 1.0372 (1.0347) | 1.5851 (1.5961) | 6.363 (6.515) |
| tt, 100 | 3.64 (13.44) | 95 | 1.4779 / 5.1792 (1.4814 / 5.1839) | 39.60 (40.24) | 0.1840 (0.1822) | 1.0626 (1.0613) | 1.4285 (1.4189) | 3.873 (3.915) |
| ff_cold, 0 | 5.65 (21.83) | 107 | 1.8737 / 5.5625 (1.8739 / 5.5647) | 54.95 (55.45) | 0.1371 (0.1363) | 1.0549 (1.0495) | 1.6643 (1.6709) | 6.884 (6.974) |
| ff_cold, 100 | 4.67 (21.75) | 113 | 2.0586 / 5.8411 (2.0629 / 5.8514) | 52.41 (52.94) | 0.1449 (0.1436) | 1.0795 (1.0906) | 1.4709 (1.4529) | 4.138 (4.180) |

Values in brackets are from the bench before. The CPU column is the CPU of the bench's
ngspice and measurement processes. The bench before printed ngspice's own analysis time, which
on this machine ran about 1.2 times CPU. Against the bench before, every point moved by
-0.39 to +0.11 %. The third period is slower than the second that the bench before often
measured. Kvreg moved by -2.3 to +2.5 %. Kvreg is an 80 MHz difference between two runs, and
a 0.3 % step in which period a run holds is 12 MHz of it.

Side by side by hand at tt, 0 C (`FCPLL_CORNER=tt FCPLL_TEMP=0 tclsh benches/tuning.tcl` under
/usr/bin/time, the two benches run at the same time on the same machine), the bench before
took 586 s of CPU (9.8 minutes; it printed 10.94 from ngspice's analysis time) and this bench
took 271 s (4.5 minutes), with the figures of the table above.

The planted bank fault (bank_bit_swap, applied to a copy of this tree, signoff sim at tt):
band_overlap_pct -65.2 % at 0 C and -74.0 % at 100 C (limit 10), 4.71 and 3.82 CPU-minutes.
The bands that follow a jump the fault makes (2, 6, ...) end short of four edges and are made
once more.

**Next.** Most of what is left is the time points between edges. The step is held to 3-6 ps
by the buffers' rail nodes, not by the ring. Period 2 could be measured, which ends each run a
period earlier (about -30 %), if it were settled. One thing to try is starting the buffers
settled: they now start from 0 V behind their 0.5 ns AC coupling (not tried). Setting them at
their operating point needs that point without the latches that keep the chain from
converging. The cold operating points (0.6-1.1 min) need a first Newton step that is not
singular at the ring's internal nodes.

## With the settled check (aim of about 3 core-minutes still not met)

The bench now also runs the band holding 4 GHz settled at its three window points
(doc/failures/tuning-settled.md). Those three runs of 16 periods cost 0.40-0.45 core-minutes
a corner and temperature (24-26 s of analysis at tt). Each band's operating point is now put
together from two points of the chain, every bit off and every bit on, since the bank's
capacitors block DC and its bits move only its own nodes (a node outside the bank moved at
most 0.18 mV between the two, at tt, 100 C). The three operating points left (the two ends
and the trim run) take 0.6-1.0 s, where the 33 of the bench before took 0.6-1.1 minutes at
0 C.

Result (schematic, `signoff sim` of the tuning bench, which runs the two temperatures side by
side: tt on commit d63bc2d, ss_hot and ff_cold on a976cd1, whose drift check allowed 0.1 %
and otherwise measured the same):

| corner, temp | CPU min | CPU min, the round before |
|---|---|---|
| tt, 0 | 4.80 (5.76 in a run on 831f0a4, 20 minutes earlier) | 4.53 |
| tt, 100 | 4.27 | 3.64 |
| ss_hot, 0 | 4.24 | 3.69 |
| ss_hot, 100 | 4.07 | 2.90 |
| ff_cold, 0 | 6.47 | 5.65 |
| ff_cold, 100 | 5.86 | 4.67 |

That is 29.7 core-minutes for the six against 25.1 in the round before. The bench read 5.76
and 4.80 core-minutes at tt, 0 C in two runs 20 minutes apart with the same runs and time
points, so the machine's load moves these figures by about 20 %. The bench before (commit
22bdada, no settled runs, an operating point a band), run by hand at tt, 0 C right after
them, took 6.19 core-minutes and printed the same figures to the printed digits (its
kvco_ghz_per_v 1.5868 from third periods against 1.5881 settled), so on one machine load the
settled check costs less than the operating points it saved. The 64 runs at 0.20 and 0.50 V take 170-190 s of the 255-285 s at tt.
Their time step is held to 4 ps at tt by the buffers' rail nodes (attempt 1 above), whatever
the band's period, so the slow bands take up to 180 time points a period. The aim of about 3
core-minutes a corner and temperature is not met. What is left to try is the same as before:
a time step not held by the buffers' rail nodes, and starting the buffers settled.

On the merge of the ring with the filtered fixed head (commit bc69586, whose ring has 17 more
transistors, 119 against 102, for its start drive and delayed enables) the same bench took 5.90 / 5.22 (tt), 5.03 / 5.04
(ss_hot) and 7.56 / 7.22 (ff_cold) core-minutes at 0 / 100 C, 35.9 for the six.

The planted bank fault now reruns the bank bench (0.13-0.22 core-minutes a corner, signoff
sim on 168be09 and a976cd1) in place of six tuning runs (25-45 minutes).

## Third round: where the time goes, and the cut (aim of 3-4 core-minutes met at ss_hot only)

**Profile** (schematic, `signoff sim signoff/fcpll.toml tuning --corner C` on 6be2110, the ring
with the filtered fixed head, under /usr/bin/time; each group's share from ngspice's analysis
time in its logs, which on this loaded machine runs about 1.05 times CPU; the two temperatures
run side by side):

| corner, temp | CPU min | 64 end runs (0.20, 0.50 V) | window runs (0.25-0.45 V) | 3 settled runs | trim run and 3 operating points |
|---|---|---|---|---|---|
| tt, 0 | 5.63 | 220 s | 27 runs, 71 s | 62 s (one of them 39 s under load, 11-12 s alone) | 5 s |
| tt, 100 | 4.96 | 190 s | 30 runs, 72 s | 34 s | 4 s |
| ss_hot, 0 | 4.12 | 253 s | 18 runs, 47 s | 27 s | 9 s (the every-bit-on point 4.2 s) |
| ss_hot, 100 | 3.75 | 228 s | 21 runs, 50 s | 31 s | 4 s |

One end run by hand (tt, 0 C, band 16, 0.20 V, the bench's deck): 432 time points, all but a
few at the 4 ps cap, 1805 Newton iterations (4.2 a point), matrix load 3.56 s of 3.85 s of
analysis (device evaluation of the chain's 414 transistors), 0.15 s to read and set up the deck.
So a run's cost is its Newton iterations, and the caps set them:
- The cap's cause: at 6 ps the run stopped at 0.66 ns with "timestep too small ... trouble with
  node vdd" (the 0.1 ohm and 10 pF of the supply, a 1 ps node). With vdd on the source itself, 6
  ps ran (296 points, 1505 iterations, frequency -0.024 %) but 8 ps stopped at 63 ps, at the
  buffers' start from 0 V ("trouble with node xbias.enb", a singular matrix at the bias block's
  capacitor). A larger step also takes more iterations a point (5.1 at 6 ps against 4.2 at 4 ps,
  3.5 at 2 ps), so 6 ps saved 1 % of CPU against 4 ps: the caps are kept.
- KLU and saving only the written vectors: 2.97-3.30 s over three runs of each of the four
  variants, within the machine's spread. KLU is not taken; `.save` is (memory only).
- The runs are already no longer than the third period needs: the first rising crossing comes
  15-30 ps after the start, the run ended 0.24-0.30 period past its fourth (tt), and the edges
  placed from the band before were up to 0.057 period late (bands 4, 8, 16, 24, where the bank's
  bits turn over; the plan's slope placed them better than a line through the two bands before,
  which was up to 0.077 period off).

**Changes.**
1. A short run ends 0.15 period past its fourth rising edge (0.3 before); a settled run keeps
   0.3 past its last. At tt no run ended short.
2. The band holding 4 GHz is named from the window's 0.35 V runs, which now run first; its
   0.25 and 0.45 V points are read from its settled runs. A settled run is the same deck as the
   short run at that level, only longer, and ngspice's first step is the same in both, so the
   third period is the same to the last digit (3.881302670 / 4.061058265 / 4.234596552 GHz,
   short and settled runs of band 2 at tt, 0 C on 6be2110). Two short runs fewer a
   temperature.
3. `.save v(p0) v(n0) v(vreg)` in each transient.

**Result on the same ring** (`signoff sim`, tt, the tuning bench of 3120d42 against that of
6be2110): 4.58 / 4.27 core-minutes at 0 / 100 C against 5.63 / 4.96. Every figure is the one
before to the printed digit except kvreg_ghz_per_v (6.2199 to 6.2195 and 3.8114 to 3.8116):
it divides by the runs' mean vreg, and a shorter run averages over less of the start.

Tried at ff_cold (by hand, the decks of the bench's ff_cold run on 77a638d, 0 C): a 4 ps cap
in place of 3 ps stopped two runs of four ("timestep too small ... trouble with node vdd": band
0 at 0.50 V at 47 ps, band 31 at 0.20 V at 0.74 ns); where it ran, it took 7-13 % fewer Newton
iterations (1317 against 1507 for band 12 at 0.50 V, 1662 against 1779 for band 16 at 0.20 V)
and read -0.015 to -0.025 %. Not taken: the caps stay at 6 / 4 / 3 ps.

What is left is the method's own work: every band at both ends of the window, the window's
points, the settled check, each run three periods and a bit from a start, at about four Newton
iterations of 414 transistors a time point. Time points a temperature, counted from the logs
(which do not depend on the machine's load): tt, 0 C 37 568 before and 35 636 after on
6be2110's ring (-5.1 %); ss_hot, 0 C 31 210 before and 29 481 after on the next ring
(77a638d). The CPU figures moved by more than that (5.63 to 4.58 at tt, 0 C) because the
machine's load moved between the runs: the same pump deck of the model bench, 6355 time points,
took 65 s of CPU at a load of 8 and 98 s at a load of 11. Next, if the aim holds: a supply model
at the pins whose time constant is not far below the step (the 0.1 ohm and 10 pF make 1 ps,
which stops every run past its cap), which changes what the ring's buffers see, so it is a
design question for every bench; or the buffers started at their running state, so that a
second period is settled enough to read.

**Runs of this round at every corner** (schematic, `signoff sim signoff/fcpll.toml tuning
--corner C` under /usr/bin/time; each cell: before (6be2110, the ring with the filtered fixed
head and P = N main pairs; this note's profile) / P 580 / N 400 main pairs with this round's
bench (77a638d) / final: the same bench on the ring with steered heads (6495f59; the merged tree
f1a62bd differs from it only in a comment of blocks/ring.sp). At ff_cold no run of the bench
before was made in this round; on bc69586 (the filtered-head ring, the bench before) it read
band_step 0.126 / 0.140 V, kvco_ratio_max 1.0546 / 1.0765, kvco_reading_error_pct 1.12 / 0.58,
kvco_ghz_per_v 1.856 / 1.546 and cost 7.56 / 7.22 core-minutes at 0 / 100 C. The machine's load
was 7-8 on 8 cores for every run but the P 580 / N 400 run at tt (11).)

| corner, temp | fmin_ghz | fmax_ghz | band_overlap_pct | band_step_max_v | kvco_ratio_max | kvco_reading_error_pct | kvco_ghz_per_v | kvreg_ghz_per_v | cpu_core_min |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0 | 1.3194 / 1.3298 / 1.3287 | 4.9104 / 4.9244 / 4.8988 | 46.35 / 46.661 / 46.849 | 0.1641 / 0.1632 / 0.1626 | 1.0358 / 1.0355 / 1.0364 | 1.0852 / 1.0469 / 1.7787 | 1.7852 / 1.7935 / 1.7899 | 6.2199 / 6.2184 / 6.228 | 5.63 / 5.39 / 4.89 |
| tt, 100 | 1.442 / 1.447 / 1.4527 | 5.0899 / 5.0849 / 5.063 | 41.017 / 41.93 / 41.545 | 0.1793 / 0.1767 / 0.1777 | 1.0625 / 1.0632 / 1.0654 | 0.9546 / 0.9242 / 1.7332 | 1.5159 / 1.5272 / 1.5123 | 3.8114 / 3.8027 / 3.8394 | 4.96 / 4.8 / 4.36 |
| ss_hot, 0 | 1.008 / 1.0149 / 1.014 | 4.5224 / 4.5292 / 4.5066 | 29.251 / 30.065 / 30.848 | 0.2152 / 0.2127 / 0.2105 | 1.0241 / 1.0141 / 1.0268 | 0.7893 / 0.9 / 1.4398 | 1.6286 / 1.6377 / 1.6346 | 5.8331 / 5.8677 / 5.7754 | 4.12 / 4.05 / 5.16 |
| ss_hot, 100 | 1.0855 / 1.0892 / 1.0947 | 4.6215 / 4.6142 / 4.6003 | 21.717 / 23.297 / 23 | 0.2366 / 0.232 / 0.2328 | 1.0491 / 1.0479 / 1.0482 | 1.3676 / 1.2493 / 1.7814 | 1.4447 / 1.4577 / 1.441 | 3.6865 / 3.6785 / 3.7197 | 3.75 / 3.77 / 5.13 |
| ff_cold, 0 | - / 1.8134 / 1.8119 | - / 5.4604 / 5.4268 | - / 58.671 / 58.574 | - / 0.1261 / 0.1262 | - / 1.0535 / 1.0575 | - / 1.0054 / 1.5257 | - / 1.8042 / 1.8005 | - / 6.3431 / 6.324 | - / 5.82 / 6.62 |
| ff_cold, 100 | - / 1.9993 / 2.006 | - / 5.7063 / 5.6729 | - / 54.753 / 54.576 | - / 0.1379 / 0.1384 | - / 1.0778 / 1.0798 | - / 0.5643 / 1.3193 | - / 1.5553 / 1.5404 | - / 3.9683 / 3.9999 | - / 5.43 / 6.34 |

Time points a temperature (runs): tt 37 568 (95) / 36 394 (96) / 36 955 (93) at 0 C; ss_hot
31 210 (86) / 29 481 (84) / 30 561 (84) at 0 C; ff_cold - / 42 876 (108) / 44 826 (108) at 0 C
and - / 42 040 (111) / 44 507 (114) at 100 C. No run ended short of its edges or stopped at its
step in any of them.

What moved and why:
- On the same ring (tt, 6be2110) this round's bench repeats every figure to the printed digit
  but kvreg (above). Between the columns the ring moves the figures: the balanced main pairs by
  up to +0.8 % in fmin and +0.3 % in fmax, the steered heads by -0.3 to -0.6 % in fmax
  (range_high at ss_hot, 0 C 4.5066 GHz against 4.5292, a margin of 0.15 % over its 4.5 GHz
  limit) and +0.3 to +0.5 % in fmin at 100 C.
- kvco_reading_error_pct rose with the steered heads to 1.44-1.78 % at tt and ss_hot and
  1.32-1.53 % at ff_cold (0.58-1.37 before): the third period now lies further inside the start
  drift. It is under the 2 % at which every band of the window is run settled, which would cost
  about 30 more runs of 16 periods a temperature.
- The cost: the same bench took 4.89 / 4.36 core-minutes at tt and 5.16 / 5.13 at ss_hot on the
  final tree against 5.39 / 4.80 and 4.05 / 3.77 on 77a638d, with 1.5 % more and 3.7 % more time
  points: the machine's load, not the work, moved those. At ff_cold 6.62 / 6.34 (5.82 / 5.43 on
  77a638d, 4.5-5.9 % more points).

**State.** The aim of 3-4 core-minutes a corner and temperature is not met: 4.4-5.2 at tt and
ss_hot and 6.3-6.6 at ff_cold on the final tree (32.5 for the six, against 35.9 on bc69586),
and the work itself fell by about 5 %.
