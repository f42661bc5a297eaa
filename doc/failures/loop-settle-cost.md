# loop: the settling run's cost (open)

- What costs: the settling run (detector, pump, bias and ladder on transistors, ring and
  dividers behavioural) holds its time step at the 2 ps cap for its whole length, about 24 min
  of CPU for 0.8 us at tt; 89 % of that is device evaluation, most of it the detector (158 of
  about 230 devices) evaluated between edges where nothing in it moves. Larger caps stop with
  "timestep too small" at the detector's input edges.

- Profile of 60 ns of the deck at tt (curve 3.955 GHz + 1.17 GHz/V about vpre, schematic,
  `rusage all`, run by hand):

  | largest step | timepoints | rejected | analysis time | end |
  |---|---|---|---|---|
  | 2 ps | 30 151 | 2 | 121.7 s | 60 ns, clean |
  | 4 ps | 5 295 | 16 | 15.2 s | stopped at 21.02 ns (first ref edge) |
  | 10 ps | 1 825 | 16 | 6.3 s | stopped at 17.97 ns (first fb edge) |

- Cause, narrowed down (runs by hand at tt, schematic): the detector alone reproduces it. The
  detector with an ideal supply, ref and fb as 20 ps pulses through 50 ohm (fb 200 ps after
  ref), from its operating point, stops at a 10 ps cap at 5.045 ns, 45 ps into the first ref
  edge, and at a 4 ps cap at 5.023 ns; at 3 ps it runs (30 ns, 10 170 points, 13.7 s) and at
  2 ps (15 165 points, 19.9 s). At the stop Newton fails for about 100 iterations at every
  step, fourteen times, down to 1.25e-23 s: it is not a truncation-error limit, and once it
  has failed no shorter step recovers. The detector's nodes at the last accepted point show
  the internal switching that follows the edge (its window delay's stack nodes at 0.81 V on
  a 0.70 V supply, coupled up by the gates). Not cured (each a run of the detector alone at
  10 ps): ref driven straight from the source (the stop moves to the first inverter's
  output), 20 fF on each input, edges of 100 ps, method=gear, reltol=1e-2, abstol=1e-6,
  itl4=1000, chgtol=1e-12, rshunt=1e9; bypass=1 saves nothing at 2 ps. Taking either keeper
  out of the inwin flip-flop lets the detector alone run at 10 ps, but the loop deck with the
  master keeper out still stopped at its first fb edge, so the keeper is not the only place.
  The fault is the detector's internal switching on the kit's OSDI BSIM-CMG entered on a long
  step; the supply node that the log names is not it.

- What lets the step grow (detector alone, 30 ns): breakpoints every 5 ps for 200 ps after
  each edge of ref and fb, both directions, at a 50 ps cap: 4 893 points, 7.9 s (200 ps cap:
  4 549 points, 7.5 s), 2.6 times fewer points than the 2 ps cap. After rising edges alone
  it stopped at the first falling edge (7.044 ns); at a 10 ps spacing it stopped at 13.22 ns.
  So the step may grow between edges if it is short when each edge arrives and for 200 ps
  after it.

- Why the loop bench does not do it yet: the reference's edges are known in advance (its PWL
  can carry the breakpoints), but fb comes from the behavioural phase integrator (a B-source),
  whose edges make no breakpoint, and the step then enters the fb edge at the cap. Tried in the
  loop deck, 60 ns at tt, each stopped at the first fb edge (17.94-17.96 ns): a damped tank
  kicked by the edges at the detector's inputs (kicked only once the edge has begun); a 30 and
  a 60-100 GHz sine on a capacitor, gated by the oscillator's phase so that the truncation
  error shortens the step near each edge (at a 50 ps cap its samples fell on the same phase
  and the error never rose). The XSPICE `square` oscillator (a frequency curve, breakpoints at
  its own edges) runs beside the OSDI devices and an `.ic` without the crash of
  doc/failures/loop-ic-crash.md, but with the detector it stopped 20 ps into its first edge at
  a 50 ps cap, and XSPICE one-shots added to place breakpoints after its edges stopped the run
  at 2.02 ns.

- Fix, as far as it goes: none in the bench; the settling run keeps the 2 ps cap. The run was
  made 0.84 us (it now carries the phase step of the model comparison, which it did not
  before), the ring's control capacitance loads vctrl (R13), and at most two ngspice run at
  once. Measured by the bench itself (cpu_min_total, the analysis time of each ngspice log),
  `signoff sim signoff/fcpll.toml loop --corner C` with one ngspice at a time (FCPLL_JOBS=1),
  schematic: 36.4 core-minutes at tt (oscillator runs 6.2, settling run 17.0 for 0.84 us,
  in-lock runs with their starts 13.1; 38 min wall) and 37.0 at ff_cold (6.4, 17.3, 13.2).
  A first tt run with two ngspice at once took 25 min wall and 41.4 core-minutes (a busier
  machine). The aim of 25 core-minutes a corner is not met. Next steps: (1) in the detector (not a part of the loop bench), the inwin flip-flop
  and the window delay's 3-stacks, the first places that move after an edge, made to switch
  without the stop (or the settling run given the detector without its inwin register, which
  the loop does not read, if the review accepts it); (2) an oscillator stand-in that places a
  breakpoint ahead of each fb edge, so that the reference's and fb's edges both carry the
  5 ps pacing found above; (3) the settling run stopped by count once lock has held 50 cycles
  (ngspice's stop and resume, the lock judged between segments), which saves the margin.

## Second round: the cause, and the settling run paced by predicted edges

- The detector re-cut (first of the next steps) was tried first, on the detector alone (ideal
  supply through 0.1 ohm with its decoupling, ref and fb 20 ps pulses through 50 ohm, fb 200 ps
  late, from the cleared state; tt, schematic, runs by hand) with parts of it taken out: with
  the inwin register and window delay out it still stopped at a 10 ps cap at the first ref edge
  (5.045 ns); with only the two set/reset cells and the reset gate it stopped at the first fb
  edge (5.235 ns); one input chain driving one set NAND3 whose other two inputs are held by
  sources stopped at 5.023 ns, 23 ps into the edge, with its last accepted steps 1-2 ps long
  (the step before them was 8 ps). The two input inverters alone ran at 10 and 50 ps. So any
  gate with a series stack that switches on a long step can start it; no re-cut of the
  detector's function removes every stack, and the detector was left as it is.
- Why no shorter step recovers: ngspice's OSDI load routine evaluates the devices at the last
  Newton iterate and has no predictor step (read in ngspice's OSDI sources); after a failed
  Newton solve the retry starts from that failed iterate. This is read, not proven by a run.
- Pacing by truncation error (tried, dropped): a capacitor driven by a gated 35-300 GHz
  two-tone source, gated by the oscillator's phase and by the reference windows. With trap the
  capacitor's own current rang and loosened the tolerance (steps of 12-50 ps went through the
  fb edge); with gear it held the step (60 ns at tt ran), but at 18 466 points and 6 801
  rejected points it cost 59 s against 64 s at the 2 ps cap. At 35 GHz (steps to 2.3 ps) it
  stopped mid-acquisition.
- The XSPICE square oscillator as the fb stand-in (its own breakpoints at its edges), at the
  2 ps cap without pacing: stopped at 22.60 ns, 40 ps before its first edge in the loop
  (trouble with a constant source's branch: a breakpoint placed at the present time, as far as
  could be seen). Dropped.
- Breakpoints (kept): a zero source on its own node whose piecewise-linear corners are every
  5 ps through a window about each edge. In a test deck started in lock (curve shifted so that
  f(vpre) = 16 fref, 10 ps start error), windows about the reference edges alone from 60 ps
  before to 240 ps after, a 50 ps largest step elsewhere: 60 ns ran in 28.1 s (12 639 points,
  603 a reference cycle in lock) against 63.6 s (30 150 points) at the 2 ps cap.
- The fb edges are predicted: the bench first runs the same loop on behavioural blocks (XSPICE
  detector, pump as the measured Icp, no transistors; about a second) from the same start, with
  the same curve and reference, and places a window from 70 ps before to 250 ps after every
  predicted edge of ref and fb, each fb window widened on both sides by half that edge's
  distance from the nearest reference edge, plus the first 2 ns and the preset's release.
  Against the ring2 worktree's tt settling run the prediction's fb edges differed by at most
  98 ps (during the pull-in, where the error is near 300 ps) and by 1-3 ps in lock. The
  settling run then has a 50 ps largest step; where it stops anyway, the bench runs it again
  at the 2 ps cap (settle_paced = 0).
- Like for like at tt (the h/next loop bench's own settling deck at 2 ps, and the same deck
  with the pacing source and a 50 ps largest step; schematic; both read by measure.loop with
  the same model parameters): lock at 301.01 ns in both, static phase error -1.00 ps against
  -0.84 ps (0.9 ps peak to peak in both), step delay 40 ps in both, step error 9.25 % against
  9.67 %; 533.6 s of CPU against 1101.3 s (on a machine running about eight other ngspice).
  166 ns of the 839 ns are paced (33 887 breakpoints).
- The in-lock run at N = 16 was cut from ten reference cycles to six (the count and the
  correction's sign; its power is not a row); N = 18 keeps ten, the last eight of which give
  the power.
- The in-lock runs' first part (run A) now stops just past the first fb edge after the
  divider's release (an ngspice stop condition) instead of running 5 ns: at tt 19.8 s of CPU
  against about 77 s, with the same first fb edge (1.4874 ns) as the 5 ns run of h/next.
- The loop bench with all of it, `signoff sim signoff/fcpll.toml loop --corner C` with one
  ngspice at a time (FCPLL_JOBS=1), schematic, on a machine running about eight other ngspice:
  tt: settled with pacing (settle_paced 1), locked, lock at 301.01 ns, static phase error
  1.007 ps, step error 3.79 %, power 3.014 mW; 24.6 core-minutes (oscillator runs 6.18,
  settling run 7.99, in-lock runs 10.41), 26 min wall. The h/next loop bench at tt on the same
  machine (2 ps cap, three corners at once) gave 301.01 ns, 0.838 ps, 4.02 %, 3.014 mW and
  48.9 core-minutes (7.27, 18.36, 23.24).
- ff_cold: the paced settling run stopped at 65.07 ns (59.9 s of CPU), inside the window about
  a predicted edge pair (fb predicted 31 ps ahead of the reference edge at 65.01 ns; the window
  ran from 64.89 to 65.26 ns), so with steps of at most 2 ps between breakpoints. By hand, the
  same deck with breakpoints every 4 ps (steps of at most 1.6 ps) stopped earlier, at 25.89 ns,
  again inside a window (the pull-in's first fb edges). So at ff_cold it is not the step's
  length alone: the restart that each breakpoint forces (first order, a step a tenth of the
  gap) meets the same Newton failure that a uniform 2 ps step does not. Not cured; the bench
  falls back to the 2 ps cap there (settle_paced = 0), after about a minute of CPU lost.
- ff_cold with the fix, same command: paced run stopped at 65.07 ns again, the 2 ps fallback
  ran: locked, lock at 185.01 ns, static phase error 0.961 ps, step error 4.67 %, power
  3.875 mW (the h/next figures exactly); 31.95 core-minutes (oscillator 5.53, settling 15.34,
  in-lock 11.09), 36.8 min wall. Signoff marked its rows not measured because the bench said
  the fallback on stderr; that line was taken out afterwards (not re-run).
- The fallback itself first failed: its deck carried the pacing node's .ic entry without the
  node, and ngspice stopped at once. Fixed (the entry is left out); checked by hand on the
  ff_cold deck (3 ns ran).
- Next steps: find why the breakpoint restarts fail at ff_cold (a detector-alone run at
  ff_cold with 5 ps breakpoints is the first), or pace only once locked; the whole-IP runs
  (oscillator about 6 and in-lock about 10 core-minutes a corner) are now most of the cost and
  need their own cut (their 1.5 ps cap with the ring running; the N = 18 run's ten cycles that
  the power figure reads) to reach about 15 core-minutes a corner.

## Third round: the whole-IP runs, the settling run's length, the operating points

Aim: at most 12-15 core-minutes a corner with the same rows. The clean-clone CI of b12f252
gave 36.9 core-minutes at tt (oscillator runs 8.6, settling run 12.8, in-lock runs 15.6). Runs
by hand below are the decks of that CI at tt (schematic) run again on a machine running 12-20
ngspice on 8 cores, so their CPU seconds are high and vary by up to 40 % from run to run; time
points and Newton iterations are compared where the seconds are not.

- KLU (`.options klu`) on the six-level oscillator run of band 3: the same frequencies to eight
  digits. Kept on the whole-IP runs (oscillator and in-lock).
- reltol 1e-3 in place of 1e-4 on the same run: frequencies within 0.004 % (4.01310 against
  4.01297 GHz at vpre), 29 886 Newton iterations against 32 600, the same time points (8 048
  against 8 055: the step sits at the 1.5 ps cap throughout). Kept. With KLU and 1e-3 the N = 18
  in-lock run cut to 6.3 cycles kept its count (18), its correction's sign, its power
  (3.2771 mW read over its last four cycles, as the CI run cut the same way) and its last error
  (27.39 against 27.41 ps).
- A 3 ps largest step on the oscillator run (KLU, 1e-3): stopped at 0.12 ns, "timestep too
  small" at vdd. Dropped; the cap stays 1.5 ps.
- The N = 18 in-lock run: 6.3 reference cycles in place of 10.3, the power over the last four
  cycles (measure.inlock). The CI runs at tt and ss_hot, cut to 6.3 cycles and read so, gave
  3.2771 and 3.1725 mW against 3.2756 and 3.1728 mW over the last eight of 10.3 (0.05 % and
  0.01 %): the regulator's start is over within two cycles of the first reference edge. Kept.
- The oscillator dwells, read from the CI runs' waveforms over shorter windows: the first level
  1.6 ns (window 0.4-1.55 ns) moved f by at most 0.09 % against the 2.0 ns dwell (slow bands
  with three edges in the window aside), the later levels 1.4 ns (0.4-1.35 ns) by at most
  0.03 %. A first try with 1.2 ns for the later levels stopped the bench at tt: two rising edges
  in a 0.75 ns window at 3.86 GHz (measure.osc needs three). Kept: each level dwells at least
  1.6 ns (first) or 1.4 ns (later), and longer where 3.3 periods of its expected frequency (from
  the band's probe, or the period's line between bands 0 and 31 for a probe) need it; bands at
  24 and above before band 31 is measured keep 3.4 ns.
- The band search: a probe that fails to halve the pair is followed by its neighbour before a
  bisection (the period's line lands next to the answer). Over the 18 cases of the search's
  check, 61 probes against 68, the answers unchanged. At tt it leaves out the probe of band 17
  that the CI's search made after band 3 (20 s of CPU there).
- KLU on the settling deck: on its first 80 ns at tt it gave the same 27 548 time points and fb
  edges within 0.0013 ps, in 65 s of CPU against 86 and 118 s without it (two runs, a busy
  machine). It needs the .ic entries on nodes that a source holds to ground left out ("KLU mode
  cannot create a new element ... for .ic"). In the bench at ss_hot the paced run with KLU
  stopped at 181 ns ("timestep too small", trouble at the trim source Vt0's branch), so KLU was
  taken off the settling decks; the paced run without KLU then stopped at ss_hot as well
  (193.26 ns, 0.26 ns after a reference edge, the same node), where the CI of b12f252 had run
  through. So KLU is not shown to be the cause; the bench's settling decks were not run with KLU again.
- Both ss_hot stops came 10 ps past the end of a window: 181.26 and 193.26 ns, each 250 ps after
  the mid-point of a rising reference edge (181.01 and 193.01 ns), fb predicted 123 ps early at
  the second, so the window's end was the reference edge's (the prediction's edges and the pacing
  file of that run, read by hand). The detector acts on rising edges, and at the slow, hot corner
  its reset and stacks were still moving when the step grew. The windows now run 400 ps after
  a rising edge and 250 ps after a falling one (measure.loop pace, --post and --post-fall). With
  the 250 ps windows the ss_hot bench lost 350 s of CPU to the stopped paced run and spent
  1050 s on the 2 ps run (step at 663 ns, 791 ns long), on a machine running 12-14 ngspice.
- The settling run's length: the phase step at the behavioural loop's predicted lock plus the
  50 held cycles plus 15 cycles (at the latest at 160.5 cycles, as before), and 32 cycles after
  it in place of 44. The behavioural loop locks later than the transistor loop: tt 269 against
  233 ns, ss_hot 445 against 357 ns in the CI of b12f252; in this round's runs 241 ns (tt) and
  441 ns (ss_hot) predicted. The largest gap to the model came at cycle 5 (tt) and 4 (ss_hot)
  after the step in the CI runs, the same figures over 32 cycles as over 44. At ss_hot the step
  stays at 160.5 cycles (441 ns + 65 cycles is later). At tt the step comes at 503 ns in place of
  663 ns, so the static phase error is the mean over cycles 70-120 in place of 110-160, and the
  loop is still settling there: -1.86 ps in this round's tt run against -0.62 ps over 110-160 in
  the CI (the transistor loop locked at 233.01 ns in both). The limit is 15 ps; the figure now
  reads the settling tail nearer the lock, as at ss_hot already (lock at 357 ns, step at 663 ns).
- The whole IP's operating points (fcpll::dc_start): at tt the ring-on point of band 0 fails
  (singular matrix at the ring's device nodes, gmin and source stepping and the transient
  operating point all fail), then band 1's point as a nodeset fails too, and the ring-off point
  serves: 95.7 s and 60.8 s of CPU lost in this round's tt run. Before, the first failed log was
  overwritten and the second counted among the in-lock runs; now each failed attempt keeps its
  log (dcstart_try<k>.log) and the bench counts them as start_cpu_min. In that run the same two
  decks (band 0 and band 1 with the ring on, vctrl 0.35 V) failed again for the band 1 probe
  (60.1 and 59.5 s): 4.6 core-minutes of the 26.5 went to failed operating points. A deck whose
  text failed once in the bench's folder is now not run again (fcpll::op_try), which leaves the
  first two failures (about 2.6 core-minutes at tt). Next: why the ring-on point of bands 0 and 1
  fails at tt (singular matrix at the ring's device nodes), or a cheaper failure (the transient
  operating point, the last of ngspice's attempts, left out of these decks).

Results, `FCPLL_JOBS=1 signoff sim signoff/fcpll.toml loop --corner C` (one ngspice at a time;
signoff and .ci/run do not set FCPLL_JOBS, so without it the settling run goes on beside the
others), schematic. tt on 6a44f5b; ss_hot and ff_cold on 6a44f5b as well (the later commits
change comments and this note only). The machine ran 12-14 ngspice on 8 cores for most of
these runs (load 5-6 for the last part of the tt run), so the minutes are high against a quiet
machine:

| corner | locked | lock | static error | step error | power | osc | settle | in-lock | start | total |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 233.01 ns | 1.863 ps | 10.65 % | 3.256 mW | 4.74 | 7.34 (paced) | 7.47 | 1.62 | 21.17 |
| ss_hot | 1 | 357.01 ns | 3.620 ps | 12.21 % | 2.996 mW | 4.99 | 13.72 (paced) | 8.09 | 0.01 | 26.81 |
| ff_cold | 1 | 181.01 ns | 1.065 ps | 13.31 % | 3.909 mW | 5.09 | 15.77 (2 ps fallback) | 9.46 | 0.02 | 30.34 |

(minutes are core-minutes, the bench's osc_, settle_, inlock_, start_ and cpu_min_total.)
Against the clean-clone CI of b12f252 (tt: 233.01 ns, 0.62 ps, 13.4 %, 3.28 mW, 36.9 core-
minutes; ss_hot: 357.01 ns, 3.62 ps, 12.1 %) and the ff_cold run of 4e6b63e by signoff sim
(1.22 ps, 12.58 %, 3.910 mW, the 2 ps fallback as well). The tt static error moved from 0.62 to
1.86 ps with the earlier step (above); the other rows hold. A first tt run on b9e126d (250 ps
windows, failed operating points tried again) gave 26.48 core-minutes (osc 4.97, settle 8.63,
in-lock 8.27, start 4.62) and the same lock, 1.862 ps, 10.65 %, 3.256 mW.

The aim of 12-15 core-minutes a corner is not met: 21-30 on this machine. What is left:
- ff_cold: the paced run stops inside a window (22.00 ns this time, 21 ps after a predicted fb
  edge, steps under 2 ps there) and the 2 ps run costs 15 minutes; the breakpoint restarts at
  ff_cold are the open cause (second round above).
- ss_hot: the paced run holds its 160.5 cycles before the step (the predicted lock is late,
  445 ns), 13.7 minutes. KLU on it, run by hand afterwards (the bench's ss_hot settling deck
  of 6a44f5b with `klu` and without the source-held .ic entries): it ran through, and read by
  measure.loop with the same parameters gave the same lock (357.011 ns), static error (-3.4754
  against -3.4754 ps) and step error (12.2073 % both), in 492 s of CPU against 821 s in the
  bench (a lighter machine by then, load about 5 against 12-14). The bench does not use it yet:
  it was not run in the bench at any corner, nor on the 2 ps fallback.
- The in-lock runs (two of 6.3 cycles, about 210-270 s each) and the oscillator runs (about
  5 minutes) are near their floor with the 1.5 ps cap.
- tt: the two failed ring-on operating points of bands 0 and 1 (1.6 core-minutes).

## Fourth round: KLU on the settling run, the N = 18 curve

Aim: about 15 core-minutes a corner, no corner above about 18 minutes of wall time, the same
rows.

- KLU on the settling decks (paced, then the 2 ps run). The hand run of the third round (the
  ss_hot paced deck of 6a44f5b with KLU: the same lock, static error and step error in 492 s
  against 821 s) is the evidence; the start (loop_dc) is still found without KLU. Where the
  paced run stops, the 2 ps run goes with KLU, and where that stops too, without it (not
  needed in any run so far).
- The N = 18 curve at four levels (0.20, 0.30, 0.40, 0.50 V: the window at the same 0.1 V
  spacing) in place of six: that curve gives only the in-lock run's start and its own figures.
  The N = 16 curve keeps its six levels (the settling run's behavioural ring follows it up to
  0.65 V).
- ff_cold, `FCPLL_JOBS=1 signoff sim signoff/fcpll.toml loop --corner ff_cold` on e209e4c,
  schematic, one ngspice at a time (the machine quiet at the start, about eight other ngspice
  from its tenth minute): the paced run with KLU stopped at 68.91 ns (73 s of CPU), inside a
  window again, after "singular matrix: check node xpfd.enb" warnings ("timestep too small",
  trouble with node vdd). So KLU does not cure the ff_cold stop (without KLU: 65.07 and
  22.00 ns in earlier rounds). The 2 ps run with KLU ran through: 746 s of CPU (12.4 min)
  against 15.8 min for the 2 ps run without KLU in the third round (a busier machine then).
  Figures: locked 1, lock at 169.01 ns, static phase error 1.052 ps, step error 13.35 %,
  power 4.224 mW. Cost 27.75 core-minutes (oscillator runs 4.03 for 8 runs, settling 13.67,
  in-lock 10.02, operating points 0.02), 30.2 min of wall time with one ngspice at a time.
  Against the third round (30.34: 5.09, 15.77, 9.46, 0.02) that is 2.6 core-minutes less; the
  aim is not met.
- tt on the merged tree (ee42ce0: main's ring with the filtered fixed head merged in), same
  command, schematic, about eight other ngspice on the machine: the paced run with KLU ran
  through (363 s of CPU; the behavioural loop predicted lock at 85 ns, so the step came at
  347 ns and the run is shorter than before). Figures: locked 1, lock at 93.01 ns, static
  phase error 0.390 ps, step error 13.42 %, power 3.283 mW; N = 16 in band 3 locks at
  0.392 V, N = 18 in band 1 at 0.381 V. Cost 20.12 core-minutes (oscillator runs 4.04 for 7
  runs, settling 6.06, in-lock 9.96, operating points 0.06), 21.7 min of wall time with one
  ngspice at a time.
- ss_hot on the merged tree (ee42ce0), same command: the paced run with KLU ran through
  (559 s of CPU; predicted lock 381 ns, step at 643 ns). Figures: locked 1, lock at 309.01 ns,
  static phase error 2.726 ps, step error 12.68 %, power 2.967 mW; N = 16 in band 1 at
  0.340 V, N = 18 in band 0 at 0.460 V. Cost 21.60 core-minutes (oscillator runs 3.37 for 6
  runs, settling 9.34, in-lock 8.83, operating points 0.06), 23.3 min of wall time. ff_cold
  was not run on the merged tree.
- What is left: the in-lock runs (two runs B of 6.3 reference cycles, 275-304 s each at
  ff_cold, about 11 s of CPU a nanosecond at the 1.5 ps cap; the specification asks for ten
  reference cycles at transistors, so they are not cut further) are now half the cost; the
  ff_cold settling run still falls back to the 2 ps run (12.4 core-minutes with KLU). Under
  signoff without FCPLL_JOBS=1 the settling run goes on beside the whole-IP runs, so the wall
  time is about the longer of the two: at tt about 15 min by this run's parts (an estimate,
  not run so here, since one ngspice at a time was the rule of these runs).

## Fifth round: why the paced run stops at ff_cold, ten in-lock cycles at N = 18

Aim: about 15 core-minutes a corner with the same rows, measured the same way; the in-lock
run of ten reference cycles that the specification asks for.

Profile before this round (schematic, ngspice analysis time of each log):

| part | tt (ee42ce0) | ss_hot (ee42ce0) | ff_cold (e209e4c) | ff_cold (6be2110, stopped by hand after the paced run) |
|---|---|---|---|---|
| oscillator runs | 4.04 (7 runs) | 3.37 (6) | 4.03 (8) | 2.81 for the N = 16 search and curve (5 runs: probes 12-30 s, the six-level curve 94 s) |
| settling run | 6.06 (paced) | 9.34 (paced) | 13.67 (paced run stopped, then the 2 ps run, 746 s) | paced run stopped at 84.87 ns after 81 s |
| in-lock runs (two runs A, two runs B of 6.3 cycles) | 9.96 | 8.83 | 10.02 | not reached |
| operating points | 0.06 | 0.06 | 0.02 | 0.02 |
| total | 20.12 | 21.60 | 27.75 | |

The whole-IP runs cost about 11 s of CPU a nanosecond at ff_cold (the 1.5 ps cap, about 12 ms
a time point), and the paced settling run about 2.7 ms a time point, so the settling run's
cost is its time points inside the windows.

Why the paced run stops at ff_cold (the stopped deck of 6be2110 at ff_cold, run by hand to
100-200 ns, schematic):

- The stop is deterministic: 84.8722 ns, "singular matrix: check node vdd" six times, then
  "timestep too small". It is 32 ps after a predicted fb edge (84.840 ns), with fb 170 ps
  ahead of the reference edge, during the pull-in.
- The last accepted steps were 0.31, 0.63 and 1.25 ps after a breakpoint; the next step, 2.5 ps,
  failed, and no shorter step recovered (the second round's reading of ngspice's OSDI load
  holds: the retry starts from the failed iterate). At the last good point the detector's fb
  input (fck) was rising through 0.30 to 0.49 V, and the stack of the fb side's set gate (fg2)
  was falling. The window delay's stack nodes stood 0.10 V beyond the rails, as in the first
  round.
- Not the supply: Cdec of 100 pF in place of 10 pF (tau 8 ps in place of 0.8) stopped at the
  same time point, as did itl4 = 100. method=gear stopped at 2.60 ns.
- The grid sets the longest step. After each breakpoint the step restarts at a tenth of the gap
  or less and doubles up to the next breakpoint, so on a 5 ps grid it reaches 2.4-2.5 ps, not
  under 2 ps as the second round assumed. A 4 ps grid stopped at 189.01 ns on a 2.1 ps step
  (after 0.26, 0.52, 1.05 ps); a 3 ps grid (steps to 1.5 ps, 99 % of steps under 1.49 ps)
  ran 200 ns in 266 s. The 2 ps cap, which never stopped at ff_cold, is the same limit. So at
  ff_cold a step over about 2 ps through the detector's switching after an edge makes Newton
  fail for good; at tt and ss_hot the same grid ran, since the slower devices switch more
  slowly.
- Fix: the settling run is paced on a 3 ps grid at ff_cold (the fast process), and at tt and
  ss_hot on the 5 ps grid as before, run again on the 3 ps grid where that stops, and only
  then at the 2 ps cap. A 3 ps grid costs about 1.6 times the 5 ps grid's points in a window.
- The whole IP at a 2 ps cap (the ff_cold oscillator deck of band 6, by hand) stopped at
  0.105 ns in the ring's start; with breakpoints every 3 ps through the first 1 ns it stopped
  at 1.229 ns. So the whole-IP runs keep their 1.5 ps cap.
- `.save` of only the vectors written, on a 1.6 ns oscillator deck: 14.3 s against 13.4 s
  without it (no gain), not taken.

The in-lock run: ten reference cycles of the whole transistor IP at N = 18 alone (run B
10.3 cycles from the first reference edge, eleven paired edges; the power over the last eight
cycles, as before the cut to 6.3). N = 18 is the division at 4.5 GHz, where the specification
gives the power, and the divider's largest count. The N = 16 in-lock run is dropped; the
N = 16 loop is the settling run's. The N = 18 curve is the band search's own reading at vpre
and two levels 0.1 and 0.2 V from it on the side where 4.5 GHz lies (one run of 3.0 ns, 24 s
at ff_cold, in place of four levels over 5.8 ns).

Results, `FCPLL_JOBS=1 signoff sim signoff/fcpll.toml loop --corner C` (one ngspice at a
time), schematic, on the tree with main's ring of P 580 / N 400 fins merged in (tt and ss_hot
on bec833e, ff_cold on fbd5fa3, which waits for ngspice without a `ps` a poll), on a machine
running about seven other ngspice. Core-minutes are user + sys of /usr/bin/time around the
command; the bench's own parts are ngspice's analysis times:

| corner | locked | lock | static error | step error | power | osc | settle | in-lock | start | bench total | /usr/bin/time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 81.01 ns | 3.052 ps | 14.55 % | 3.266 mW | 3.68 (7 runs) | 5.80 (5 ps grid) | 7.05 | 0.07 | 16.60 | 18.54 (18.3 min wall) |
| ss_hot | 1 | 301.01 ns | 2.740 ps | 12.63 % | 2.964 mW | 2.56 (6 runs) | 8.56 (5 ps grid) | 6.88 | 0.03 | 18.03 | 19.82 (19.6 min wall) |
| ff_cold | 1 | 169.01 ns | 0.893 ps | 14.67 % | 3.970 mW | 4.31 (8 runs) | 10.77 (3 ps grid) | 8.28 | 0.02 | 23.39 | 24.89 (25.0 min wall) |

The ff_cold run came with about twelve ngspice on the 8 cores (load 9-10), so its CPU seconds
are high: the same bench before the ring's merge (3457eae, load about 7) gave 18.50 core-minutes
by the analysis times and 20.32 by /usr/bin/time (oscillator runs 3.03, settling run 8.91 on
the 3 ps grid, 533 s, in-lock 6.48), with locked 1, lock at 165.01 ns, static error 0.818 ps,
step error 14.32 % and 3.992 mW. The same decks' time points are close in both runs (the
settling run 645 s against 533 s, run B 485 s against 380 s), so the difference is the load.

The in-lock run at every corner: 18 ck0 periods in each of the ten fb periods, the charge on
the filter moved with the error's sign in all eleven judged cycles, fb - ref from 50.0 ps to
36.1 ps (tt), 27.2 ps (ss_hot) and 9.5 ps (ff_cold) over the ten cycles.

The aim of about 15 core-minutes a corner is not met: 18.5-19.8 by /usr/bin/time at tt and
ss_hot and 20.3-24.9 at ff_cold. What is left is the whole IP's fixed cost a nanosecond at its
1.5 ps cap (9.5-11 s of CPU a nanosecond on a machine with about seven other ngspice): the
oscillator runs and run B (42.2 ns at tt) take about 10-12 core-minutes however the
settling run is paced. The paced settling run at 5.8-10.8 is the long pole at ss_hot and
ff_cold; its cost is its windows (0.8-0.9 ns of every 4 ns paced in lock). Next: windows after
a rising edge of 250 ps in place of 400 ps where the detector is fast (tt and ff_cold ran with
250 ps in the third round), and a lock judged during the run (ngspice stopped and resumed) so
that the step follows the transistor loop's own lock rather than the behavioural prediction
(at ss_hot 373 ns predicted against 301 ns).

The ring's steered heads (main's ring-bias commits a6bf10d to ba5c441) were merged at c49b4a0,
after these runs and the window ends; the loop bench has not been run on them.

## Sixth round: the whole IP's step, the windows, the settling run's length

Aim: at most 13 core-minutes a corner, every row measured by the bench's own runs at its
corner as before. The clean-clone CI of 3d0ffe8 (the same bench as 6b09890, where this round
starts) counted 23.1 / 27.0 / 29.0 core-minutes at tt / ss_hot / ff_cold (oscillator runs
3.8-5.4, settling run 8.0 / 12.7 / 13.1, the in-lock run at N = 18 9.0-10.7) on a fully loaded
machine. The same bench by `FCPLL_JOBS=1 signoff sim signoff/fcpll.toml loop --corner tt` on
6b09890 (the machine at a load of 9-11 on 8 cores): 20.36 core-minutes by the bench's count
(oscillator runs 4.60 for 7 runs, settling run 6.43 for 111 056 time points, run A and run B
9.31 for run B's 28 476 points at the 1.5 ps cap, operating points 0.02), 21.8 by
/usr/bin/time, and every row as in that CI to the last digit (the decks are the same), so the
CI's rows stand as the "before" at ss_hot and ff_cold.

What the runs feed: the N = 16 search and its six-level curve give the settling run's
behavioural ring (the curve piecewise linear), its lock point, Kvco there for the model and the
points where the ring's control capacitance and the pump's current are read; the N = 18 search
and its three-level curve give only run B's band and start (vctrl at the lock point). Run B is
the ten cycles the specification asks for; its power is read over its last eight.

Attempt 1, pacing by an oscillator's own breakpoints (dropped). The XSPICE `triangle` model
sets a temporary breakpoint at each vertex, and ngspice clips the step to a temporary breakpoint
without the first-order restart at a tenth of the gap that a PWL corner forces (after a PWL
corner the step restarts small and doubles, about 4.4 time points in every 5 ps of a window at
tt). A triangle of zero amplitude whose frequency is set by a PWL control (high inside the
windows, low outside) would then give a uniform step in the windows. By hand on the fifth
round's tt settling deck (100 ns, schematic; `set xtrtol=7` so that the XSPICE device does not
cut trtol to 1 for the whole deck): with 1 ps ramps on the control it stopped at the first
window's end (2.00 ns, "timestep too small" at a trim source's branch; as far as the model's
code reads, a vertex recomputed a hair after the present time while the frequency falls); with
the frequency switched in 1 fs it stopped in a gap at 9.80 ns with 1 GHz outside the windows
(a vertex landing), and with 1 kHz there it ran the gaps, but a uniform 2.5 ps step stopped at
the first fb edge (17.977 ns), 2.0 ps there too (17.979 ns), and 1.5 ps at 22.005 ns, at
5.6 ms a point against 3.1 ms. Each landing on a temporary breakpoint cuts the order to 1
(backward Euler), whose companion conductance is half the trapezoidal rule's at the same step;
that the detector's stacks then fail Newton where the PWL grid (trapezoidal between its
restarts) passes is read from ngspice's time-step code, not proven by a run. Not taken.

Attempt 2, the whole IP's largest step (kept). The oscillator run of band 1 at two levels (the
fifth round's tt deck, by hand): 2 024 / 1 525 / 1 225 time points and 43.7 / 35.2 / 28.1 s of
CPU at a 1.5 / 2.0 / 2.5 ps cap, f 4.634578 / 4.633754 / 4.632605 GHz at 0.45 V and 4.739371
/ 4.739734 / 4.738493 GHz at 0.55 V (within 0.02 % at 2 ps and 0.04 % at 2.5 ps; the 0.1 %
lock criterion and the 1.4 ns windows' own reading, about 0.03 %, are larger). The step sits
at its cap in these runs, so the cost goes as 1/cap. The whole-IP runs (oscillator runs, run A
and run B) now take 2.5 ps at tt and ss_hot and keep 1.5 ps at ff_cold, where 2 ps stopped in
the ring's start (fifth round); a run that stops is made again at 1.5 ps (the oscillator runs
then at 1 ps), its failed log kept and counted.

Attempt 3, the windows (kept). Before, each window ran from 70 ps before its edge to 400 ps
after a rising edge and 250 ps after a falling one, at every corner. Now 40 ps before, and
250 ps after a rising edge at tt and ff_cold (tt ran with 250 ps in the third round; the two
stops 260 ps after a rising edge were at ss_hot, which keeps 400 ps). At ff_cold the grid is
graded: 3 ps from the window's start to 120 ps after the edge, 5 ps after it (measure.loop pace
--fine-spacing, --fine-post). On the first 200 ns of the fifth round's ff_cold deck by hand:
the fifth round's pacing 96 482 time points (from its own run), the 3 ps grid with the new
windows 82 588 (320 s), the graded grid 75 012 (263 s); fb - ref over the last eight cycles
against the fifth round's run: -22.45 ... -8.04 ps there, -22.58 ... -7.95 ps on the 3 ps grid
and -22.60 ... -7.93 ps graded, so within 0.15 ps. Where a pacing stops, the next of pace_tries
runs and at last the fifth round's windows on the 3 ps grid, then the 2 ps cap.

Attempt 4, the run's length (kept). The phase step comes at the predicted lock plus 50 cycles
plus 8 (15 before), and the run ends 24 cycles after it (32 before). The transistor loop locked
at most 2 cycles after the prediction in the fourth and fifth rounds. The largest gap to the
model, read again from the waveforms with the runs' own parameters: the fifth round's tt run
at cycle 19 of a slow plateau (14.55 % over 20, 24 or 32 cycles), its ff_cold run at cycle 4
(14.67 % over 12 to 32), and this round's before-run at tt at cycle 22 (11.77 % over 24 or
32). Run B ends 0.1 cycle after its eleventh reference edge in place of 0.3.

Not taken: the in-lock cycles as the end of a run the bench already makes. Run B needs the
N = 18 lock point before it starts, and that comes from the N = 18 curve; joined to that curve's
run, the ten cycles would save run A and the whole IP's start (about 15-25 s at tt), but need
the run stopped, its vctrl source released and the reference started in the middle of one
ngspice run. The N = 16 curve's 0.15 V level is below every settling run's vctrl (0.30-0.58 V in
the fifth round's runs), but it moves the quadratic fit whose f0 times the oscillator's release,
so leaving it out moves the settling run's start (about 8 s at 2.5 ps).

Results, `FCPLL_JOBS=1 signoff sim signoff/fcpll.toml loop --corner C` (one ngspice at a time,
schematic), the machine at a load of 9-11 on 8 cores throughout (other benches running), so the
minutes are high against a quiet machine; minutes are the bench's own count (cpu_min_total:
each log's analysis time) and user + sys of /usr/bin/time around the command. Before: tt on
6b09890 (this round's start) and ff_cold on the same bench (6b09890's benches/loop.tcl in the
tree of 07bbac2, whose other changes are this bench's pacing option and documents); ss_hot from the
clean-clone CI of 3d0ffe8 (the same decks; its rows equal to the last digit at tt). After: tt
on abf9406, ss_hot and ff_cold on 0d61a5e (0d61a5e adds the ff_cold grid to abf9406).

| corner | run | locked | lock | static error (pp over its 50 cycles) | step error | power | osc | settle (time points) | in-lock (run B's points) | start | total | /usr/bin/time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 1 | 81.01 ns | 2.132 ps (5.81) | 11.77 % | 3.2685 mW | 4.60 | 6.43 (111 056) | 9.31 (28 476) | 0.02 | 20.36 | 21.8 |
| tt | after | 1 | 85.01 ns | 2.408 ps (5.40) | 12.88 % | 3.2702 mW | 3.45 | 5.24 (80 609) | 5.56 (16 831) | 0.03 | 14.29 | 16.1 |
| tt | after, merged tree (4ed5da7) | 1 | 85.01 ns | 2.408 ps (5.40) | 12.88 % | 3.2702 mW | 2.20 | 4.05 (80 609) | 4.52 (16 831) | 0.05 | 10.82 | 11.9 |
| ss_hot | before (CI) | 1 | 317 ns | 4.229 ps | 14.16 % | - | | 12.7 | | | 27.0 (loaded CI) | |
| ss_hot | after | 1 | 317.01 ns | 4.573 ps (7.90) | 15.17 % | 2.971 mW | 2.07 | 9.38 (158 911) | 5.63 (16 836) | 0.30 | 17.37 | 19.0 |
| ff_cold | before | 1 | 165.01 ns | 0.849 ps (0.91) | 14.73 % | 3.9721 mW | 4.42 | 10.64 (212 677) | 7.71 (28 458) | 0.96 | 23.73 | 25.4 |
| ff_cold | after | 1 | 165.01 ns | 1.137 ps (3.57) | 13.85 % | 3.972 mW | 4.45 | 7.90 (137 930) | 8.35 (27 925) | 1.06 | 21.76 | 23.4 |

Power is a row at tt alone (3.2685 against 3.2702 mW, 0.05 %). Run B at every corner: 18 ck0
periods in each of the ten fb periods and the charge on the filter moving with the error's sign
in every judged cycle (8, 11 and 8 judged of the 11 at tt, ss_hot and ff_cold). The rows moved by less than
the loop's own wander over the 50 cycles that the static error reads: the static error by
0.28 / 0.34 / 0.29 ps against 5.4-5.8 / 7.9 / 0.9-3.6 ps peak to peak (before and after;
ss_hot after alone); the step error by +1.1 / +1.0 / -0.9 points of the step, where that
wander is 3-26 % of the 30 ps step (18-19 % at tt, 26 % at ss_hot). The step error's
largest gap is the slow plateau 19-23 cycles after the step at tt and ss_hot (the loop's own
drift against the model's return to zero), which the earlier step (8 cycles of margin in
place of 15) moves; at ff_cold it is the fourth cycle. The lock moved by one reference cycle at
tt (81.01 to 85.01 ns): the oscillator curve at 2.5 ps moved f at vpre by -0.03 % (3.9600 to
3.9589 GHz) and the lock point from 0.3863 to 0.3872 V, so the settling run starts and pulls in
a little differently, and the lock is the first cycle of 50 within +-25 ps.

The same decks' seconds vary by about 25 % from run to run on this shared machine (load 9-11 in both): the tt run on the tree with
main merged (4ed5da7, the same bench as abf9406 but for a log's name) gave every figure and
time point as abf9406's run in 10.82 core-minutes against 14.29. The aim of 13 core-minutes a
corner is met at tt in that run and missed at ss_hot and ff_cold: 17.4 (ss_hot) and 21.8
(ff_cold) by the bench's count, against 20.4 (tt) and 23.7 (ff_cold) for the same bench
before on the same machine (30 % and 8 % less; the ff_cold settling run's time points fell by
35 %, 212 677 to 137 930, while its seconds fell by 26 %, and its run B kept the 1.5 ps cap). What is left: at ss_hot the settling run (9.4; its rising
windows keep 400 ps and the behavioural loop predicts the lock 9 cycles late, 353 against
317 ns, so the step comes 17 cycles after the 50 held ones); at ff_cold the whole IP at 1.5 ps
(oscillator runs 4.4 and run B 8.4: 2 ps stopped there in the fifth round) and a failed
operating point of the N = 18 start (60 s, dcstart_try1.log: the third round's singular
matrix at the ring's nodes, then the next deck served). Next: the whole IP at ff_cold at a
step between 1.5 and 2 ps (an oscillator deck first, then run B), rising windows of 250 ps at
ss_hot once locked (the two stops were in the pull-in), and a better lock prediction at
ss_hot (its behavioural pump current over the pull-in).
