# Model bench: over its time-out in CI, and what it cost

**What failed.** In the clean-clone CI of 4a2db0e the model bench did not finish within its
30-minute time-out at any corner on the loaded 8-core machine; alone it cost about 14
core-minutes a corner. The aim is at most about 8 core-minutes a corner.

**Cause.** Where the time went, at tt with the re-cut ring (`signoff sim ... model --corner
tt`, analysis seconds from each run's log, two benches at once on the machine): the band scan
as a whole-IP transient at five codes, 57 s; the ring's gain as four whole-IP transients of six
steps each (a settling step and five levels), 190 s; the pump and detector, 92 s; the
impulse-sensitivity run, about 400 s (its own band search, then three transients of 31 ns at
200 steps a cycle, 121-137 s each). The whole-IP deck costs about 10 s a nanosecond against
5-6 s for the ring with its regulator, bank and loads alone, since the detector, pump,
dividers and window comparator are evaluated at every step while doing nothing here.

**Fix.**
1. The window is read at vlo, vpre and vhi (0.25, 0.35, 0.45 V), the three points the
   specification's model section names, not five.
2. The band scan runs the ring, its bank and loads at three codes (16, 6, 0) as three copies in
   one deck on the regulator's operating-point vreg (fcpll::isf_freqs). Two codes alone picked
   bands a code off at tt (the period is not quite linear in the code).
3. The ring's gain is read on the ring on its own regulator, with its bank, buffers and tap
   (fcpll::kvco_deck), starting at vpre from its operating point, so no settling step; each
   band's step lasts three periods at 0.9 N fref after 0.25 ns (0.45 ns in the first step).
4. The impulse-sensitivity run takes N = 16's band from the scan (no search), runs at 100 steps
   a cycle (the hand-run bench keeps 200) and puts its 20 kicks 5 cycles apart, the fewest
   measure/isf.py can read (3 edges before a kick, 3 from its second edge after, all between
   its neighbours). It runs in its own folder: it empties its folder of *.txt at the start,
   which had deleted the pump's and the ring's runs of the model bench.

**Attempts.** (1) The pump's transient with a 5 ps largest step instead of 2 ps stopped with
"timestep too small" at the first reference edge (tt): back to 2 ps. (2) The first cut (items
1, 2 with a whole-IP scan, the Kvco runs still whole-IP, 120 steps a cycle and 6 cycles
apart) cost 8.89 core-minutes at tt (model_cpu_min, two benches at once). Item 3 then cut the
gain runs from 190 s to 93 s at tt.

**Result.** `signoff sim signoff/fcpll.toml model --corner C` with this branch, other benches
running on the machine (model_cpu_min, ngspice's analysis time summed over every log):

| corner | core-minutes | wall | the largest runs (analysis s) |
|---|---|---|---|
| tt | 6.57 | 408 s | pump 86, the three kicked transients 57 each, scan 23, gain runs 16-21 |
| ss_hot | 6.09 | 377 s | pump 83, kicked transients 55-66 |
| ff_cold | 8.63 | 539 s | kicked transients 83-93 at 160 steps a cycle, pump 82, band 0's failed operating point 38 |

An earlier tt run of the same decks under a heavier load counted 8.54 core-minutes, so the
figure moves with the machine's load by about a third. At ff_cold the cost above 8 is the
fallbacks': band 0 of the scan has no operating point of its own (38 s spent finding that)
and the sensitivity run at 100 steps a cycle stops, so it runs at 160. Next, if needed: a scan
code other than 0 at ff_cold, and the pump's three copies (each with the disabled ring on its
vctrl, which the held source makes idle) are now the largest single run.

## Second round: about 4-5 core-minutes a corner

**What failed.** The bench above cost 6-9 core-minutes a corner by hand and 11-14 under CI's
load, and the planted fault pump_mirror_half reruns it at all three corners one after another.
Its cost figure was itself off: ngspice's "Total analysis time" is wall time, so on a loaded
machine it counts the other runs' share. Run on this tree before the changes below (`signoff
sim signoff/fcpll.toml model --corner C`, the machine at a load of 15-25 on 8 cores), the bench
counted 14.56 / 9.85 / 8.59 minutes of analysis time at tt / ss_hot / ff_cold, while the whole
signoff process used 8.74 / 6.98 / 8.30 minutes of CPU (user and system). At tt it stopped
first with no figure: the pump's operating point met a singular matrix in the disabled rings'
internal nodes with the 1e-10 S shunt (114 s, then "timestep too small" in its transient
operating point).

**Where the time went** (analysis seconds at tt on that run; the load inflates each): the
pump's transient 215 (8588 steps, every one at its 2 ps cap), the three kicked transients
112-125 each, the four gain runs 29-41 each (every step at the 1.5 ps cap), the band scan
48, the operating point of band 9 39 (gmin stepping failed twice before source stepping found
it), the node-noise deck 32 (the same at each of its eight points), the supply-gain run 18.

**Attempts and what was kept** (each measured on a copy of the bench's own deck, CPU time
from /usr/bin/time, figures against the unchanged deck):
1. The pump's operating point with 1e-9 S, then 1e-8 S: 1.3 s at tt. Kept.
2. KLU on every transient deck: the gain run's frequencies agree to 1e-8 and the reference
   kicked run's edges to 1e-16 s; 12 % less CPU on the gain run (ss_hot). Kept (not on the
   .noise decks, where KLU fails).
3. The gain runs' largest step: 3 ps read the frequencies 0.05 % low and the gain 0.15 % low
   at 56 % of the CPU (ss_hot, band 1), but at tt, band 9 it stopped at the first vctrl step
   ("timestep too small" at vdd, with KLU and without): vdd's 0.1 ohm and 10 pF make a 1 ps
   node. 2.5 ps: frequencies 0.011 % low, gain 0.03 % low, 65 % of the CPU (tt, band 9).
   Kept at 2.5 ps, with the run made again at 1.5 ps where it stops; the supply-gain run too.
   At ff_cold every gain run and the supply-gain run stopped at 2.5 ps within 0.45 ns (the
   same node), so there they cost what they did, plus a few seconds for the stopped tries.
4. The pump's transient paced like the loop bench's settling run: breakpoints every 5 ps
   through windows about the edges (20 ps before a cycle's first rising edge to 300 ps after
   the later one, 20 ps before each falling edge to 100 ps after its ramp) and a 20 ps largest
   step elsewhere: 2782 steps instead of 8589, 34 s of CPU against 89 s (ss_hot, KLU). Icp
   moved -0.14 to -0.24 % at ss_hot, -0.80 to +0.38 % at tt and -1.0 to +0.02 % at ff_cold
   (the up current alone by up to 2.6 %), the detector-and-pump delay by up to 3.8 % at
   ff_cold; a 10 ps step outside the windows gave the same at tt, so the shift comes from the
   restarts inside the windows, not from the idle part. Windows ending 60 ps after a falling
   edge stopped at 7.18 ns (ss_hot). With the whole bench the bandwidth row moved by +0.27 /
   -0.24 / -0.94 % and the phase margin by +0.03 / -0.03 / +0.20 deg (tt / ss_hot /
   ff_cold): inside the aim of 1 % and 0.3 deg, but with no margin at ff_cold and no run to
   say which step is nearer the truth. Taken back out: the pump runs at its 2 ps step with
   KLU, which repeats the default solver's figures.
5. Gmin stepping skipped on the ring-and-regulator operating points (`.option
   gminsteps=0`, source stepping at once): band 9 at tt in 0.2 s of CPU against 20.8 s,
   every node within 1e-8 V. Kept, the default sequence after it on a failure. On the
   node-noise deck it gave the node noise within 2e-4 and the node capacitance within 1e-5
   of the default's at tt in 2.2 s of CPU (31.7 s of analysis time before), but at ss_hot
   source stepping failed after 59 s of CPU where the default's dynamic gmin stepping finds
   every point in 10 s: taken back out.
6. The impulse-sensitivity run takes the model bench's operating points (no second run of
   band 16's and N = 16's band's).
7. Not changed: the kicked transients (20 kicks, 5 cycles apart, 100 steps a cycle, two
   charge sizes and the unkicked reference are what the method needs; their vdd node bounds
   the step as in item 3), the band scan (a pick a code off would move every figure).

The cost figure model_cpu_min is now ngspice's CPU time (user and system) summed over the
runs; model_analysis_min keeps the old sum of analysis times.

**Result.** `signoff sim signoff/fcpll.toml model --corner C` before (this tree with item 1
alone) and after (items 1-3, 5, 6), schematic and model figures, the machine at a load of
15-25 on 8 cores for the first and 7-10 for the second, so the CPU figures of the two are not
strictly comparable (the same work costs more CPU on a busier machine):

| | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| phase_margin_deg | 57.993 | 57.985 | 55.957 | 55.943 | 55.120 | 55.120 |
| bandwidth_mhz (min) | 6.8792 | 6.8737 | 5.7717 | 5.7653 | 8.1715 | 8.1715 |
| bandwidth_max_mhz | 11.764 | 11.763 | 11.471 | 11.461 | 14.694 | 14.693 |
| jitter_rms_ps (estimate) | 4.566 | 4.567 | 4.697 | 4.698 | 6.628 | 6.630 |
| isf_charge_agreement_pct | 0.256 | 0.273 | 1.480 | 1.490 | 0.482 | 0.498 |
| vco_fom_used_db | -149.54 | -149.54 | -147.60 | -147.60 | -150.03 | -150.03 |
| CPU of the whole signoff process, min | 8.74 | 6.51 | 6.98 | 5.95 | 8.30 | 8.50 |
| model_cpu_min (ngspice CPU, after only) | | 6.40 | | 5.85 | | 8.28 |

(The "bandwidth_mhz" row is the figure the specification's row reads; at ff_cold it is the
maximum, 14.69 MHz before and after.) Where the CPU goes after, at tt: the three kicked
transients 62-67 s each, the pump 84, the band scan 21, the node-noise deck 20, the four
gain runs 10-12 each. At ff_cold the kicked transients run at 160 steps a cycle (the 100-step
reference run stops at 0.31 ns, as before) and the gain runs at 1.5 ps, so nothing of the
saving reaches it.

**State.** The aim of about 4-5 core-minutes a corner is not met: 5.9-6.4 at tt and ss_hot,
8.3 at ff_cold. What is left is bound by vdd's 1 ps node (0.1 ohm into the 10 pF local
decoupling) under the trapezoidal rule, which caps every ring run's step; the pump's 2 ps step
(pacing it, item 4, moved the pump's figures by percents at ff_cold); and the method's three
kicked transients. Next: a decoupling model whose time constant is not far below the step
(it changes the supply the ring sees, so it is a design question, not a bench option), and a
check of the paced pump against a 0.5 ps reference run to say which step is nearer the truth.

## Third round: the pump's settling cycle (aim of about 7 core-minutes)

**Profile** (schematic, `signoff sim signoff/fcpll.toml model --corner C` on 6be2110, the ring
with the filtered fixed head, one ngspice at a time; CPU seconds of each run from its .cpu file):

| run | tt | ss_hot |
|---|---|---|
| pump and detector, 3 copies, 17 ns at 2 ps | 102.8 | 103.8 |
| kicked transients: reference, q1, q2 (11 134 points, 4.3 Newton iterations a point at tt) | 84.1, 73.6, 78.8 | 69.9, 60.5, 57.3 |
| the four gain runs | 61.8 | 51.9 |
| band scan (3 copies), node-noise deck (8 points), N = 16's band frequency | 20.1, 20.1, 12.3 | 19.7, 19.8, 6.5 |
| df/dI | 19.5 | 17.8 |
| supply gain and its operating point, control capacitance, heads' and blocks' .noise, ops | 16.4 | 16.6 |
| ngspice in all (model_cpu_min) | 488.6 s, 8.16 min | 422.4 s, 7.04 min |

The kicked runs differ by up to 14 % at the same Newton iterations (48 237-48 282 at tt): that
is the machine's load, which moves every CPU figure here by about as much.

**Changes.**
1. The pump's run drops its first zero cycle, which only let the pump settle from its
   operating point: read from the runs before, that cycle's charge matched the second's within
   4e-18 C at tt and 8e-18 C at ss_hot, 0.1-0.2 % of a +-50 ps cycle's 4e-15 C; taken as the
   reference it moved the up and down currents by 0.1-0.2 % (in opposite directions) and their
   mean by under 0.01 %. The run also ends 50 ps past the last sample read, not 0.5 ns: 12.55
   ns against 17 ns. measure/modelbench.py now fails a pump run that ends inside its last cycle.
2. Tried and taken back out: the kicked runs placed from N = 16's frequency as its gain run
   measured it (3.9305 GHz at tt), saving the 12 s frequency run on the kicked runs' own deck
   (3.9269 GHz). Placed 0.09 % off, the twenty kicks' phases walked by up to 0.09 cycle, and
   gamma_rms read 0.566 against 0.643 (-12 %), gamma_dc 0.257 against 0.366 (-30 %),
   gamma_dc_ratio 0.453 against 0.570, isf_charge_agreement_pct 1.30 against 0.97,
   random_jitter 1.278 against 1.327 ps (tt, on 3120d42). The reading from twenty kicks depends
   on where they fall in the cycle by more than the charge agreement shows (both charges fall at
   the same phases): the sampled impulse sensitivity is peaked at the edges, and twenty samples
   interpolated between miss or catch its peak. So the gamma figures carry a spread of the order
   of 10-30 % from the kicks' placement, which no row states yet.

**Result on the same ring** (tt, the model bench of 3120d42, whose kicked runs still had
change 2): the pump run 65.0 s of CPU against 102.8; loop_bandwidth 12.275 against 12.287 MHz
(-0.10 %), bandwidth_min 9.049 against 9.056 (-0.08 %), phase_margin 57.717 against 57.699 deg;
model_cpu_min 6.52 against 8.16, in a run that also lacked the 12 s frequency run of change 2
(the machine's load moves the figure by up to 15 %).
3. The node-noise deck of the impulse-sensitivity run tries 1e-8 S before 1e-10 S where its
   1e-9 S shunt finds no operating point: on the ring with P 580 / N 400 main pairs at ss_hot
   (77a638d) 1e-9 and 1e-10 S both failed (43 and 63 s of CPU) before 1e-8 S found every point
   (17 s).
4. On the ring with steered heads (6495f59) the bench stopped at tt: the regulator's noise deck
   met a singular matrix in the ring's heads (xring.xheads.ncz#di and the main pairs' internal
   nodes) at its 1e-12 S shunt, and gmin stepping, source stepping and the transient start all
   failed (41 s of CPU). That deck, the pump's noise deck and the control-capacitance AC run now
   try each of a list of shunts in turn (fcpll::model_run_shunts), the regulator's from 1e-10 S
   (each shunt far below the circuits' own conductances), a failed try's log kept and counted.

**Runs of this round** (schematic and model figures; `signoff sim signoff/fcpll.toml model
--corner C`; before: 6be2110, the ring with the filtered fixed head; P 580 / N 400 pairs:
77a638d; final: the tree with steered heads, 6495f59, with the bench of 07eef86 at tt and
ss_hot and of 3b4f5b0 at ff_cold; the merged tree f1a62bd differs from 6495f59 only in a
comment of blocks/ring.sp. At ff_cold the before column is the clean-clone CI of f8ff97f, the
same bench and ring as 6be2110. At tt the regulator's noise deck of 07eef86 failed at 1e-12 S
and then ran at 1e-10 S, the deck 3b4f5b0 makes first, so its figures stand for 3b4f5b0; at
ss_hot 1e-12 S ran, and 3b4f5b0 would take 1e-10 S there (not rerun). The machine's load was
7-11 on 8 cores throughout):

| corner | phase_margin_deg | bandwidth_min_mhz | bandwidth_max_mhz | jitter_rms_ps | isf_charge_agreement_pct | vco_fom_used_db | gamma_dc_ratio | flicker_corner_mhz | p0_rise_ps | p0_fall_ps | model_cpu_min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 57.7 / 57.71 / 58.49 | 9.056 / 9.153 / 8.808 | 12.29 / 12.28 / 11.75 | 1.327 / 1.327 / 1.314 | 0.9663 / 2.682 / 1.489 | -153 / -153 / -153 | 0.5697 / 0.5026 / 0.4805 | 0.04499 / 0.03543 / 0.03229 | 26.6 / 23.75 / 23.78 | 21.16 / 23.37 / 23.35 | 8.161 / 8.809 / 7.862 |
| ss_hot | 58.22 / 58.46 / 58.91 | 7.225 / 7.471 / 8.067 | 11.03 / 10.96 / 10.27 | 1.476 / 1.489 / 1.49 | 0.9782 / 1.388 / 1.919 | -153 / -153 / -153 | 0.4386 / 0.4818 / 0.4399 | 0.0279 / 0.03381 / 0.02829 | 27.36 / 24.86 / 24.81 | 23.62 / 26.1 / 25.97 | 7.057 / 8.981 / 8.364 |
| ff_cold | 57.5 / 57.46 / 57.96 | 9.74 / 9.758 / 9.661 | 12.43 / 12.46 / 12.12 | 1.14 / 1.125 / 1.081 | 0.25 / 7.019 / 1.249 | -150.8 / -150.8 / -151 | 0.51 / 0.5445 / 0.5185 | - / 0.03153 / 0.02856 | - / 23.56 / 23.59 | - / 21.83 / 21.82 | 10.4 / 10.42 / 9.726 |

What moved and why:
- The pump's change alone (6be2110 against 3120d42, tt): bandwidth -0.10 %, phase margin
  +0.03 deg, above.
- The impulse-sensitivity figures move with each ring: isf_charge_agreement_pct 0.97 / 0.98 /
  0.25 before, 2.68 / 1.39 / 7.02 on the balanced pairs, 1.49 / 1.92 / 1.25 with the steered
  heads (tt / ss_hot / ff_cold; limit 10); gamma_dc_ratio 0.48 / 0.44 / 0.52 with the steered
  heads. Those moves lie within the 10-30 % that the kicks' placement alone gave at tt
  (change 2 above), so they are not read as the rings' effect.
- The loop's figures move with the steered heads' gain: bandwidth 8.81-11.75 MHz at tt and
  8.07-10.27 MHz at ss_hot (9.06-12.29 and 7.22-11.03 before), so the 8-12 MHz stretch is met
  there, and 9.66-12.12 at ff_cold (missed by 0.12 MHz); phase margin 57.96-58.91 deg.
- random_jitter 1.31 / 1.49 / 1.08 ps (an estimate; the ring's two shares are raised to the
  -153 dB FoM floor at tt and ss_hot, so they hide the ISF's spread there).

Cost on the final tree: 7.86 (tt), 8.36 (ss_hot), 9.73 (ff_cold) core-minutes (model_cpu_min),
against 8.16 / 7.06 / 10.4 before. At tt 0.69 of it is the regulator's noise deck failing at
1e-12 S, which 3b4f5b0 no longer tries first (7.17 without it, counted from the run's CPU
files, not rerun). Time points of the pump's run: 8592 before, 6355 after at every corner. At
ff_cold every gain run, the supply-gain run, df/dI and the band scan stop at 2.5 ps and run
again at 1.5 ps, and the kicked runs at 160 steps a cycle (98-112 s each): vdd's 1 ps node
under the trapezoidal rule, as in the second round.

**State.** The aim of about 7 core-minutes a corner is not met at ss_hot or ff_cold (8.4 and
9.7 on a machine at a load of 7-8) and is met at tt only once the failed first try is taken
out (7.2). The three kicked transients (224-316 s a corner) and the pump (73-97 s) are about two thirds of
it; the first are what the method needs, and the pump's 2 ps step is what its figures need
(second round, item 4).
