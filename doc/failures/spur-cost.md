# Spur bench: its cost against an aim of 4-5 core-minutes a corner

**What failed.** The spur bench cost 6.8-7.2 core-minutes a corner (spur_cpu_min, ngspice's
CPU time) against an aim of about 4-5. On this tree (`signoff sim
signoff/fcpll.toml spur --corner C`, the machine at a load of 15-25 on 8 cores) it counted
8.11 / 8.33 / 6.99 core-minutes at tt / ss_hot / ff_cold.

**Where the time goes** (CPU seconds at tt on that run): the three 31-copy seed runs 92-101
each (288), the three loaded decks 54-58 each (167), the ring-gain run 25, the operating points
and the control capacitance 6. Every transient is bound by its 3 ps largest step (98 % of the
loaded deck's 9812 steps, 90 % of a seed run's 902), and a larger step stops at the first ref
edge (doc/failures/spur-mismatch-seeds.md); KLU is already on.

**Attempt 1: shorter seed cycles.** The seed runs' cycles cut from 0.8 ns, each read from
0.5 ns before its ref edge, to 0.5 ns read from 0.2 ns before (the charge against seed 0
settles within 0.2 ns of the edge), so each seed run ends at 1.9 ns instead of 2.5 ns. The
loaded decks were not changed, so ref_spur_dbc and the nominal balances repeated exactly.
`signoff sim ... spur` on the machine at a load of 15-25:

| | tt before | tt 0.5 ns | ff_cold before | ff_cold 0.5 ns |
|---|---|---|---|---|
| static_phase_error_3sigma_ps (worst point) | 2.209 | 2.119 | 5.060 | 4.951 |
| sigma at 0.35 V, ps | 0.548 | 0.536 | 0.622 | 0.546 |
| seed runs, CPU s | 288 | 221 | 245 | 221 |
| spur_cpu_min | 8.11 | 6.84 | 6.99 | 6.65 |

The worst 3 sigma moved by 0.11 ps at ff_cold and the spread at 0.35 V by 12 %: with 0.5 ns
between edges the pump's own nodes recover less than in the 0.8 ns cycles (and far less than
in the loop's 4 ns), so the seeds' balances are a different measurement. Taken back out.

**Attempt 2, not run: pacing.** The loop bench's breakpoint pacing (a 5 ps grid about the
edges, a larger step elsewhere) makes the step average about 1 ps inside its windows; here
the ring runs in the loaded decks, so the step outside the windows cannot grow much past
3-5 ps, and the windows about a cycle's rising and falling edges would cost more steps than
they save (about 1250 steps a 4 ns cycle against 1333 at the 3 ps cap). In the seed runs the
windows would cover about two thirds of each 0.8 ns cycle.

**State.** The bench is as it was: run again unchanged at a machine load of 4-10, it repeated
every figure (ref_spur_dbc -88.1 / -93.26 / -82.5 dBc, static_phase_error_3sigma_ps 2.209 /
4.424 / 5.06 at tt / ss_hot / ff_cold) at 7.11 / 7.03 / 7.34 core-minutes. What is
left: shorter loaded decks (7 cycles of 4 ns; the pulse cycles at +-20 and +-100 ps also
give the dump-tracking and swing figures over the whole cycle, so shortening them changes
those figures) or fewer seed copies a run. Not reached in this round.

## Profile at tt and step pacing of the seed runs (tried, not kept)

**Profile** (`signoff sim signoff/fcpll.toml spur --corner tt` on 6be2110, schematic, CPU
seconds of each deck from /usr/bin/time): 535.8 s in all, spur_cpu_min 8.93 (541 s around the
whole run).

| decks | CPU s |
|---|---|
| seed runs, 31 pfd + cp copies for 2.5 ns at a 3 ps largest step, at 0.25 / 0.35 / 0.45 V | 92.8 / 108.4 / 86.4 |
| loaded decks (pfd, cp, filter, ring and bank) for 29 ns at 3 ps | 55.7 / 55.5 / 72.4 |
| ring gain (six rings and banks for 3 ns at 1.5 ps) | 28.6 |
| band scan (three frequency runs and their operating points) | about 30 |
| C(vctrl) and the pumps' operating points | about 5 |

A seed run takes 901 time points for 2.5 ns, all at the 3 ps cap, and a loaded deck about 9800
for 29 ns.

**Attempt 3: pacing the seed runs.** The seed run at 0.25 V (tt, the bench's own deck) ran with
an 8 ps largest step and breakpoints every 7.5 ps through the first 0.3 ns and through windows
from 20 ps before each ref edge to 200 ps after a rising and 100 ps after a falling one. It
took 990 time points and 101 s against 901 and 93 s, and the seeds' offsets against seed 0
moved by up to 0.37 ps (0.17 ps rms) from the 3 ps run (3 sigma 2.435 against 2.210 ps, sigma
0.635 against 0.538). After each breakpoint ngspice restarts at a tenth of the gap to the next,
so a grid costs about four steps a gap, and the windows the charge needs cover about half of
each 0.8 ns cycle: the step outside them cannot pay for them. Not kept. In a loaded deck the
ring runs through the whole cycle and holds the step near the cap anyway.

The move of 0.17 ps rms between two step controls is a numerical spread of the seeds' offsets
at the 3 ps cap, not yet measured against a smaller step.

**Runs on the merged ring** (`signoff sim signoff/fcpll.toml spur --corner C` on 83e4b25, the
bench unchanged, schematic; core-minutes are spur_cpu_min, then /usr/bin/time around the run):

| corner | ref_spur_dbc (worst point) | static_phase_error_3sigma_ps (worst point) | core-minutes |
|---|---|---|---|
| tt | -87.49 (0.25 V) | 2.210 (0.25 V) | 9.20; 9.3 |
| ss_hot | -92.44 (0.45 V) | 4.426 (0.45 V) | 8.07; 8.2 |
| ff_cold | -81.17 (0.25 V) | 5.063 (0.25 V) | 8.61; 8.7 |
| tt, on 957c8c0 (main's ring bias with its steering switches; this bench, its retry note aside) | -87.27 (0.25 V) | 2.210 (0.25 V) | 8.14; 8.2 |

Against the ring before (-87.57 dBc and 2.210 ps at tt on 6be2110; -92.5 / 4.43 at ss_hot and
-81.2 / 5.06 at ff_cold in the README's runs) the spur moved by at most 0.08 dB and the 3 sigma
point by at most 0.004 ps: the ring's new main pairs reach these rows only through its gain
and its control capacitance. ss_hot and ff_cold were not run on 957c8c0.

**State.** The bench is unchanged and its aim of about 5 core-minutes is not met. What is left:
the seed runs' copies (a copy's cost is its 190 devices a time point; the detector's inwin
flip-flop and window delay are about a third of them and load the nodes that set up and dn, so
they stay), a seed cycle run at 2 ps to settle the numerical spread, and the loaded decks'
pulse cycles (their figures are not rows, but the pump's tracking is read from them).

## This round: the ring gain at 4 ps and the seeds' first edge at 0.4 ns

**Aim.** At most 5 core-minutes a corner, with the bench still finding its own band and vreg
and judging 30 seeds of the static phase error as before. The last clean-clone CI (of 831ee9b,
whose benches and blocks differ from this branch's base only in comments) counted 10.34 / 8.96
/ 8.77 core-minutes (tt / ss_hot / ff_cold, spur_cpu_min). At tt: the three seed runs 87-109 s
each (296), the three loaded decks 66-75 s each (212), the band scan 73 s (of which 40 s is a
failed first try of band 2's operating point without gmin stepping, in the shared scan of
benches/lib/isf.tcl), the ring gain 33 s, C(vctrl) and the pumps' operating points 6 s.

**Attempts** (each on that CI's own decks at tt, run again with one change; CPU from one run
each on a machine shared by 8-11 ngspice processes, a guide only):

| lever | effect | figures | kept |
|---|---|---|---|
| ring gain at a 5 ps largest step (3 ps before) | 21.0 s against 32.6 s | Kvco -0.24 / -0.01 / -0.26 % at 0.25 / 0.35 / 0.45 V, so ref_spur_dbc moves by at most 0.02 dB | yes, at 4 ps (about 57 steps a cycle, above the 50 a frequency needs) |
| seeds' first ref edge at 0.4 ns instead of 0.6 ns (0.2 ns after the supply's ramp) | 835 time points against 901 | at 0.25 V every seed's offset within 0.002 ps; 3 sigma 2.212 against 2.210 ps | yes |
| loaded decks at a 4 ps largest step | stopped at node vdd at 1.02 ns, the first ref edge | none | no |
| seeds split into smaller runs (seed 0 and 7 seeds against all 31) | 32.9 s against 115.4 s: 4.1 against 3.7 s a copy, 2.75 against 2.82 Newton iterations a point | - | no: the shared run is the cheaper |
| each seed's balance from one cycle at lo and seed 0's slope, so that each run needs two cycles instead of three (evaluated on the CI's seed runs, no run) | would save a third of the seed runs | the largest seed's offset moved by 0.21-1.27 ps at a point and the 3 sigma point by up to 0.65 ps (ff_cold, 0.25 V: 4.41 against 5.06 ps): the seeds' own slopes spread 3-18 % about seed 0's | no |

The seed runs and the loaded decks stay at their 3 ps step; a copy's cost is its 190 devices a
time point, and the shared run already holds all 31. The band scan's failed first try is in a
library the model and supply benches share, so it is not changed here.

**Runs** (`signoff sim signoff/fcpll.toml spur --corner C`, schematic; before: the CI's runs;
core-minutes are spur_cpu_min, then /usr/bin/time around the whole run):

| corner | run | ref_spur_dbc (worst point) | static_phase_error_3sigma_ps (worst point) | 3 sigma at 0.25 / 0.35 / 0.45 V | Kvco at 0.25 / 0.35 / 0.45 V, GHz/V | seed runs, loaded decks, ring gain (CPU s) | core-minutes |
|---|---|---|---|---|---|---|---|
| tt | before (CI) | -87.27 (0.25 V) | 2.210 (0.25 V) | 2.210 / 1.720 / 2.078 | 1.689 / 1.686 / 1.456 | 296, 212, 33 | 10.34 |
| tt | after (db84bae) | -87.25 (0.25 V) | 2.212 (0.25 V) | 2.212 / 1.726 / 2.085 | 1.694 / 1.680 / 1.455 | 404, 256, 27 | 13.20; 13.7 |
| ss_hot | before (CI) | -92.15 (0.45 V) | 4.426 (0.45 V) | 2.641 / 3.131 / 4.426 | 1.728 / 1.493 / 1.394 | 276, 195, 27 | 8.96 |
| ss_hot | after (cfd3191) | -92.16 (0.45 V) | 4.431 (0.45 V) | 2.643 / 3.137 / 4.431 | 1.725 / 1.492 / 1.392 | 295, 210, 27 | 9.68; 10.0 |
| ff_cold | before (CI) | -81.17 (0.25 V) | 5.063 (0.25 V) | 5.063 / 2.565 / 1.818 | 1.864 / 1.850 / 1.563 | 276, 188, 25 | 8.77 |
| ff_cold | after (cfd3191) | -81.19 (0.25 V) | 5.073 (0.25 V) | 5.073 / 2.571 / 1.831 | 1.858 / 1.840 / 1.565 | 325, 230, 22 | 10.25; 10.3 |

Band, vreg, the balance offsets and slopes, the ripple and every figure of the pulse cycles
(charges, gains, detector widths, dump tracking and swings) repeated the CI's to the digits
printed, since the loaded decks did not change. The ring gain moved by -0.6 to +0.3 %, so the
spur by at most 0.05 dB; each point's 3 sigma moved by +0.002 to +0.013 ps and its sigma by at
most 0.004 ps, against a numerical spread of about 0.17 ps rms a seed between two step controls
and a sampling spread of about 0.3-0.6 ps (a 3 sigma point over 30 seeds).

**Cost.** The loaded decks are the same decks as in the CI, and here they took 1.21 / 1.08 /
1.22 times the CI's CPU (tt / ss_hot / ff_cold): the machine ran under a load of 10-18 on its 8
cores. The seed runs' 7 % fewer time points and the ring gain's quarter did not show through
that (the seed runs took 1.07-1.36 times the CI's). The aim of 5 core-minutes is not met: the
best figure is 9.68 (ss_hot), and with the CI's load the bench would stay near its 8.8-10.3.
What is left: nothing in this bench's decks cuts more than a few per cent at the same figures;
the seed runs (about half the cost) need fewer devices a copy or fewer time points a cycle at
the same charge accuracy, and the loaded decks (a third) keep their seven 4 ns cycles and
their 3 ps step.
