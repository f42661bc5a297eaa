# quadrature: bench cost above its 5-6 core-minute aim

**What failed.** The quadrature bench was to cost about 5-6 core-minutes a corner with the same
figures (within 0.1 deg). It costs 11.47, 11.18 and 10.78 core-minutes at tt, ss_hot and
ff_cold (`signoff sim signoff/fcpll.toml quadrature --corner C` on commit 4e6b63e, the machine
shared under a load of 9-13 on 8 cores), and no lever below holds its figures at a lower cost,
so the bench is unchanged: on the final tree it cost 9.77, 9.77 and 10.07 core-minutes with
the same figures (the same bench files, run again). The aim is not met. The same decks with KLU, run the same way,
took 9.42, 9.83 and 10.13 core-minutes with the same figures (1.9049, 2.7006, 1.3887 deg), but
KLU showed no gain side by side (below): CPU time on this shared machine varies by up to
20 % between runs of the same deck.

**Where the time goes.** In that tt run the 60 seed runs took 561 s of ngspice analysis time,
the 8 oscillator runs of the band search 86 s and the 2 nominal runs 41 s. Every run is paced
by its 1 ps largest step: a seed run of 1.6 ns takes 1626 time points at 3.7 Newton iterations
a point, and 92 % of its analysis time is device evaluation (ngspice's load time, 8.24 of
8.97 s for seed 23 at 4.5 GHz) and 3.7 % the matrix factor. Only fewer time points,
fewer iterations or a shorter run can cut it.

**Attempts.** Each was run on 4 seeds (11, 23, 37, 41) at both frequencies at tt, every seed
started from the same nominal state, and compared seed by seed with the bench's own run (the
four spacings of each seed, in degrees). KLU was also run side by side with the default
solver on the same three seed decks, so that both saw the same load; the other solver levers
were tried with KLU on.

| lever | time points, iterations | largest spacing change | kept |
|---|---|---|---|
| KLU | the same points and iterations; 9.47, 9.18, 9.67 s against 9.24, 8.97, 9.66 s side by side (seeds 11, 23, 37 at 4.5 GHz) | 0.0000 deg | no: no gain |
| only the eight written vectors saved | the same | 0.0000 deg | no: no gain |
| device bypass | no effect on the OSDI devices | 0.0000 deg | no |
| vntol 1e-5 | 3.5 % fewer iterations | 0.003 deg | no: no measurable gain |
| reltol 5e-4 | 5.4 % fewer iterations | 0.035 deg | no |
| reltol 1e-3 | seed runs 11 % less CPU (one run each, under the shared load) | 0.036 deg | no: above 0.02 deg |
| largest step 2 ps | half the points | 0.17 deg | no |
| shorter settling or window | fewer points | up to 0.7 deg | no: see below |

**Why the run cannot be shorter.** A seed run restarts from the nominal run's last node
voltages through `.ic` with `uic`. ngspice takes no initial condition on a device's internal
nodes (`#di`, `#t`: "IC on non-existent node ... ignored"), so they restart at 0 V, and the kick
moves the buffers' AC-coupled nodes: the means of xob180.g and xob270.g are 0.310 and 0.304 V
in the first cycle against 0.275 V at the end of the nominal run. The spacings then settle
through the buffers' bias (Rb with Cc) with a time constant of about 0.3 ns. Seed 0 restarted
the same way, with no mismatch, shows the same transient (ck90 to ck180 at 4.5 GHz: 81.7, 86.2,
88.3, 89.2, 89.8 and 90.0 deg in its first six cycles), so it comes from the restart, not from
the mismatch. The measured window, 0.6 to 1.6 ns, averages the tail of it.

Runs of 3 ns of the same 4 seeds (tt, the same start) give each seed's settled spacings from
2.0 to 3.0 ns:

| figure over the 4 seeds | 4.0 GHz | 4.5 GHz |
|---|---|---|
| the bench's window, 0.6-1.6 ns | 1.40 deg | 1.76 deg |
| settled, 2.0-3.0 ns | 1.34 deg | 1.39 deg |
| largest change of one seed's largest departure (absolute) | 0.44 deg (seed 23: 0.92, then 0.48) | 0.71 deg (seed 23: 1.21, then 0.50) |

A window of 0.6 to 1.1 ns gives seed 11 at 4.0 GHz -0.98 deg against -0.51, so any shorter
settling or window moves the row by more than 0.1 deg. The restart also kicks vctrl: it starts
the seed at 0.379 V where the nominal run ended at 0.369 V, and falls 7 mV over the next 2.6 ns
through R1 and C2. (The ring's first start does the same in the oscillator and nominal runs:
their frequency falls about 1 % from the first to the second half of the saved 1.2 ns, and
the nominal runs ran at 3.946 and 4.426 GHz at tt where the search aimed at 4.0 and 4.5.)

**A run without restarts (tried, not kept).** One ngspice run a frequency at tt: the nominal
part as now, then one 1.6 ns segment a seed, where the run stops, takes the seed's draws with
`alter @n.<instance>.<device>[delvtrand]` (9450 lines a run), clears the stop and resumes. The
thresholds take effect at once (a 30 mV step on xob90's first NMOS moved ck0 to ck90 by
-3.1 deg in the next cycle). A seed then settles from the previous seed's state instead of
from a restart, with no kick. The 30 seeds' figure, from windows at several places in each
segment:

| window in each segment | 4.0 GHz | 4.5 GHz |
|---|---|---|
| 0.2-0.7 ns | 1.42 deg | 1.33 deg |
| 0.4-1.0 ns | 1.34 deg | 1.35 deg |
| 0.6-1.6 ns | 1.28 deg | 1.34 deg |
| 1.1-1.6 ns | 1.22 deg (29 seeds: seed 283's window held no whole cycle) | 1.36 deg |
| the bench (restarts, 0.6-1.6 ns) | 1.66 deg | 1.90 deg |

At 4.5 GHz a seed settles within about 0.4 ns; at 4.0 GHz some do not settle in 1.6 ns (seeds
37, 163 and 223 move by 0.24-0.30 deg between the 0.2-0.7 ns and the 1.1-1.6 ns windows). The
run took 240 and 266 s of analysis for 52 ns, the same rate as the seed runs, so it saves
nothing unless its segments are shorter than 1.6 ns, which 4.0 GHz does not allow. It does
show that the bench's restarts raise the row at tt by about 0.5 deg (1.90 against 1.36 deg),
and its 4.0 GHz figure by about 0.4 deg.

**Next step.** At tt the row is over-read by the restart transient, so a settled measurement
would read lower; at 4.0 GHz it needs more than 1.6 ns a seed from the previous seed's state,
so it costs at least what the bench costs now. A cheaper bench needs either fewer time points a cycle at the same accuracy
(the 1 ps step sets it now) or a shorter bias time constant in the buffers' first stage, which
is a design change, not a bench change. Neither is done.

## With the seeds set by alter (the bench before its segments followed Rb Cc)

The bench now runs one deck a frequency with the seeds set by `alter` from a settled run
(doc/failures/quadrature-statistics.md). At tt with main's filtered ring head merged
(`signoff sim signoff/fcpll.toml quadrature --corner tt`, bench of a621253, schematic) it cost
12.0 core-minutes (ngspice's analysis time summed): nine search runs of 2 ns, about 60 s; the
two chain decks of 46.9 ns (3.5 ns nominal, 31 segments of 1.4 ns), about 330 s each; the
regulator's sweep and the ring bias's operating points, under 2 s. The aim of 5-6 is not met.

What sets the length: after each `alter` the buffers' self-bias settles to the new trip
points with about 0.35 ns at tt, and a segment must hold that and three measured cycles. Reading
the same tt run's segments cut short (each seed's state at the cut is then a little less
settled than a run with shorter segments would leave it, so this is a guide only):

| segment | error_3sigma_deg | largest drift |
|---|---|---|
| 1.1 ns | 1.762 | 0.134 deg |
| 1.2 ns | 1.748 | 0.078 deg |
| 1.4 ns (the bench) | 1.735 | 0.060 deg |

A 1.2 ns segment would save about 1.3 core-minutes a corner; it is not taken, since ss_hot
(rfac x cfac 1.44 on the buffers' bias RC) was not run with it. Below that only a shorter bias
time constant in the buffers' first stage (a design change) or fewer time points a cycle
would cut the cost.

## Segments set by the buffers' Rb Cc, search runs at 2 ps

**Profile at tt** (`signoff sim signoff/fcpll.toml quadrature --corner tt` on 6be2110, the
bench before this change, schematic). The bench counted 11.05 core-minutes (ngspice's analysis
time, which is wall time on a loaded machine); /usr/bin/time around the run gave 682 s of user
and system CPU (11.4 core-minutes). Of the 663 s counted:

| decks | time |
|---|---|
| eight search runs, 2 ns each at a 1 ps largest step | about 100 s (10.5-16.6 s each) |
| the 4.0 GHz chain, 46.9 ns | 294 s |
| the 4.5 GHz chain, 46.9 ns | about 262 s |
| the regulator's sweep and the ring bias's operating point | under 1 s |

Every chain time point sits at the 1 ps cap (47045 points for 46.9 ns), about 6 ms each.

**Levers tried**, each on the bench's own decks at tt:

1. The chain at 2 ps (its nominal segment and first six seeds at 4.5 GHz, cut from the
   bench's deck). The same seeds read up to 0.20 deg away from the 1 ps run (seed 37,
   ck180->ck270: 88.90 against 88.70 deg), and its spacings moved up to 0.26 deg between
   windows one cycle apart, where the 1 ps run moves 0.05: numerical, and over the drift
   check's 0.15 deg. Not kept: the chain stays at 1 ps.
2. The search runs at 2 ps. Three of the bench's search decks (bands 1, 3 and 15) read 4.5031,
   4.0022 and 2.3419 GHz against 4.5042, 4.0030 and 2.3420 at 1 ps (0.005-0.024 % lower), their
   load currents within 0.01 %, at 5.3-5.7 s of CPU each. Kept. The measurement now also checks
   that each chain's nominal segment runs within 0.5 % of its target (`f_nominal_ghz_<f>`), so
   a search that misplaces vctrl fails the run.
3. Segments from the buffers' bias time constant. In the 1 ps run each seed's two-cycle mean
   approaches its segment's last one by 0.16 deg rms 0.3 ns after the `alter`, 0.07 at 0.5 ns
   and 0.03-0.04 at 0.8-0.9 ns (both frequencies). The tail is the buffers' self-bias through
   Rb and Cc, 0.50 ns at tt and rfac x cfac times that at a corner (0.73 ns at ss_hot, 0.32 at
   ff_cold); the spacings move with about 0.6 Rb Cc (seed 41 at ff_cold: 0.23 and then
   0.07 deg in two cycles). The measured cycles are the segment's last three whole ones, so
   they start between four and three cycles before its end. A segment is now half Rb Cc and
   four cycles (`segment_ns_<f>`): 1.252 / 1.141 ns at tt (4.0 / 4.5 GHz), 1.363 / 1.252 at
   ss_hot, 1.161 / 1.050 at ff_cold, against 1.4 ns everywhere before, so every seed settles
   for at least half Rb Cc (0.25 ns at tt, where it was 0.40 before). The drift check still
   judges every segment.
4. The CPU is counted by /usr/bin/time around each deck (user and system), as the spur bench
   counts it, in place of ngspice's analysis time.

**What failed on the way.**

- A first form took Rb Cc and three cycles a segment (1.254 / 1.171 ns at tt, 1.476 / 1.392 at
  ss_hot, 1.073 / 0.989 at ff_cold). Since the measured cycles may start up to a cycle early,
  a seed settled for between Rb Cc less a cycle and Rb Cc: at ff_cold 0.07 ns for seed 41 at
  4.0 GHz, whose ck180->ck270 read 90.46, 90.24 and 90.16 deg in its three cycles, a drift of
  0.1495 deg against the check's 0.15 (signoff sim on f896bb3, the run voided as below),
  while ss_hot's segments grew past 1.4 ns. Fix: half Rb Cc and four cycles.
- At ff_cold on the merged ring every search run at 2 ps stopped on a too-small time step at
  node vdd, 0.05-0.44 ns into the run (signoff sim on 83e4b25, stopped at its first search run). Fix: a search run whose log is
  not clean runs again at 1 ps (the first log kept as `.first.log`), and its CPU is counted.
- That run's note quoted the simulator's error text on the bench's output, and signoff voided
  the whole run on it ("the command of bench quadrature printed: ..."), though the bench had
  measured. Fix: the note names the kept log instead (the spur bench's retry note too).

**Runs** (`signoff sim signoff/fcpll.toml quadrature --corner C`, schematic, 30 seeds; core-minutes
are the bench's count, then /usr/bin/time around the whole run):

| corner | tree | error_3sigma_deg | 4.0 / 4.5 GHz | drift max | return gap 4.0 / 4.5 | core-minutes |
|---|---|---|---|---|---|---|
| tt | 6be2110 (before) | 1.748 (ck90->ck180, 4.5 GHz) | 1.639 / 1.748 | 0.065 deg | 0.044 / 0.013 deg | 11.05 (analysis time); 11.4 |
| tt | 5913893 (the first form, Rb Cc and three cycles, the ring before) | 1.756 (ck90->ck180, 4.5 GHz) | 1.671 / 1.756 | 0.085 deg | 0.021 / 0.028 deg | 7.91; 8.0 |
| ss_hot | the ring before (quadrature-statistics note's run of 54635ce) | 1.72 (ck270->ck0, 4.5 GHz) | 1.65 / 1.72 | 0.069 deg | within 0.05 deg | 11.5 (analysis time) |
| ff_cold | the ring before (54635ce) | 1.73 (ck90->ck180, 4.5 GHz) | 1.64 / 1.73 | 0.075 deg | within 0.064 deg | 11.0 (analysis time) |
| tt | 83e4b25 (the first form, Rb Cc and three cycles, on the merged ring, cca430b) | 1.708 (ck180->ck270, 4.5 GHz) | 1.589 / 1.708 | 0.080 deg | 0.065 / 0.025 deg | 8.11; 8.2 |
| ss_hot | 83e4b25 (the first form, on the merged ring) | 1.691 (ck270->ck0, 4.5 GHz) | 1.608 / 1.691 | 0.070 deg | 0.045 / 0.022 deg | 11.59; 11.8 |
| ff_cold | f896bb3 (the first form, on the merged ring; voided by signoff, read from its own output) | 1.677 (ck180->ck270, 4.5 GHz) | 1.577 / 1.677 | 0.1495 deg | 0.019 / 0.053 deg | 8.97; 9.1 |
| tt | 7fa5eee (this bench, on the merged ring) | 1.693 (ck180->ck270, 4.5 GHz; mean -0.04, std 0.55) | 1.585 / 1.693 | 0.070 deg | 0.052 / 0.028 deg | 8.57; 8.75 |
| ss_hot | 7fa5eee (this bench, on the merged ring) | 1.705 (ck270->ck0, 4.5 GHz; mean -0.10, std 0.54) | 1.602 / 1.705 | 0.082 deg | 0.025 / 0.026 deg | 10.08; 10.2 |
| ff_cold | 7fa5eee (this bench, on the merged ring) | 1.673 (ck180->ck270, 4.5 GHz; mean -0.03, std 0.55) | 1.601 / 1.673 | 0.091 deg | 0.047 / 0.039 deg | 8.87; 9.0 |
| tt | 957c8c0 (this bench, main's ring bias with its steering switches merged) | 1.773 (ck0->ck90, 4.5 GHz; mean -0.01, std 0.59) | 1.647 / 1.773 | 0.099 deg | 0.023 / 0.036 deg | 9.23; 9.3 |
| ss_hot | 957c8c0 (this bench, the same merge) | 1.777 (ck0->ck90, 4.5 GHz; mean -0.01, std 0.59) | 1.676 / 1.777 | 0.098 deg | 0.050 / 0.075 deg | 8.53; 8.7 |
| ff_cold | 957c8c0 (this bench, the same merge) | 1.759 (ck0->ck90, 4.5 GHz; mean -0.01, std 0.58) | 1.666 / 1.759 | 0.118 deg | 0.051 / 0.026 deg | 8.51; 8.6 |

On the ring before, at tt, the first form moved the row by +0.008 deg and its 4.0 GHz figure by
+0.032 deg against the bench before: the seeds' tails left at the shorter segments' end (at
most about 0.05 deg a seed, of either sign), well inside the sampling spread of a 3 sigma point
over 30 seeds (about 0.2 deg). The bench before was not run on the merged ring
(its run was stopped for the last merge), so the ring's share and the bench's share of the
moves from the figures before (1.748 / 1.72 / 1.73 deg) are not separated there; each move is
below 0.06 deg, inside the same sampling spread.

With the same bench, main's ring bias (its steering switches) moved the row from 1.693 / 1.705 /
1.673 to 1.773 / 1.777 / 1.759 deg (tt / ss_hot / ff_cold), more than the seeds' tails can
explain: every corner's worst spacing became ck0->ck90 at 4.5 GHz with a standard deviation of
0.58-0.59 deg against 0.54-0.55, and the largest drift rose to 0.10-0.12 deg. The bench reads
the ring as built, so this is the ring's change, not the measurement's; it holds the row by
1.22 deg.

On the final tree the bench costs 9.2 / 8.5 / 8.5 core-minutes (tt / ss_hot / ff_cold) against
11.4 at tt before (CPU on this shared machine varies by up to 20 % between runs of the same
decks); the aim of 5-6 core-minutes is not met. What is left is the 1 ps chain itself: a seed's segment is at least four cycles and half Rb Cc at about 6 ms a time
point (7 at ss_hot), so below this only fewer time points a cycle at the same accuracy or a
shorter bias time constant in the buffers' first stage (a design change) would cut it.

## The chain's step, and the search's retry at 1.5 ps (the bench as it stands)

**Aim.** At most 6 core-minutes a corner, every figure the bench prints measured by its own
runs and judged as before. The last clean-clone CI (of 831ee9b, whose benches and blocks differ
from this branch's base only in comments) counted 8.76 / 9.14 / 9.78 core-minutes (tt / ss_hot
/ ff_cold, cpu_core_min): the two chains 230-250 s each, the search runs 56 / 49 / 117 s (at
ff_cold every search run stopped at 2 ps on node vdd within 0.4 ns and ran again at 1 ps). The
chains sit at their 1 ps cap: 42447 and 39003 time points at tt.

**Levers, each on the first six seeds of that CI's 4.5 GHz chain at tt** (its nominal segment
and seeds 11-67, 10.35 ns, cut from the bench's own deck; the cut at 1 ps reproduced the CI's
spacings exactly). The reference is the same deck at 0.5 ps. Figures: each seed's four
spacings against the 0.5 ps run, the largest drift the measurement's check sees, and CPU
seconds (one run each on a machine shared by 8-11 ngspice processes, so CPU is a guide only;
the time points are exact):

| run | time points | CPU s | seeds: largest / rms change | largest drift | kept |
|---|---|---|---|---|---|
| 0.5 ps, reltol 1e-4 (reference) | 20737 | 134.0 | - | 0.092 deg | - |
| 1 ps, reltol 1e-4 (the bench before) | 10393 | 80.4 | 0.059 / 0.022 deg | 0.086 deg | - |
| 1.25 ps, reltol 1e-4 | 8326 | 65.5 | 0.078 / 0.031 deg | 0.076 deg | no: at ff_cold the return check failed (below) |
| 1.25 ps, reltol 1e-3 | 8316 | 53.5 | 0.065 / 0.031 deg | 0.096 deg | no: run at every corner (below), then an ff_cold chain failed the drift check |
| 1.5 ps, reltol 1e-4 | 6947 | 58.3 | 0.080 / 0.033 deg | 0.120 deg | no: drift near the check's 0.15 |
| 2 ps, reltol 1e-4 | 5226 | 39.1 | 0.165 / 0.069 deg | 0.248 deg | no: fails the drift check |
| 2 ps without the 10 pF on vdd | 5226 | 48.9 | 0.166 / 0.069 deg | 0.249 deg | no: the capacitor is not the cause |
| gear, 1.5 ps | 6958 | 66.1 | 0.090 / 0.039 deg | 0.122 deg | no |
| gear, 2 ps | 5236 | 45.2 | 0.085 / 0.041 deg | 0.190 deg | no: fails the drift check |

At 1.25 ps with reltol 1e-3 the chain read the seeds as far from the 0.5 ps run as the 1 ps
chain does (0.065 against 0.059 deg at most), with a fifth fewer time points and fewer Newton
iterations a point, and the bench took it first; but its drift is larger (runs below), and on a
second ff_cold run, whose search found vctrl 0.2 mV higher, seed 23 at 4.5 GHz drifted
0.177 deg and the run stopped at the check (0.070 deg at 1 ps in the CI, 0.113 in the first
ff_cold run with reltol 1e-3). The chain then took 1.25 ps with reltol 1e-4, whose drift on
the cut deck (0.076 deg) is below the 1 ps chain's (0.086); at ff_cold (signoff sim on
8b8c48e) every seed passed the drift check, but the nominal segment run again after the 30
seeds read 0.180 deg away from the first one at 4.5 GHz (0.026 deg at 1 ps in the CI), and
the run stopped at the return check (0.1 deg). So the chain is back at 1 ps with reltol
1e-4, as before. Removing the vdd capacitor (10 pF behind 0.1 ohm, a 1 ps
pole) moved no spacing by more than 0.015 deg at 2 ps, and did not cure the search's stalls at
ff_cold either: one of them (band 3, 0.3566 V) at 2 ps without it stopped at node vdd at
0.42 ns, and with vdd an ideal source at node vreg at 0.08 ns; the same run at 1.25 ps ran
through. The search therefore keeps 2 ps. Its retry, where 2 ps stalls, was at 1 ps: at 1.5 ps
the eight search runs of the CI at ff_cold all ran through (75.2 s against 105.1 s at 1 ps here),
their frequencies within 0.013 % of the 1 ps runs and their currents within 0.002 %, so the
retry is now 1.5 ps, and 1 ps if that stalls too.

**Levers weighed and not taken.**

- Seeds sharing a run as copies: a chain's cost is its devices times its time points (92 % of
  the analysis is device evaluation, all points at the cap), so k copies of the ring's side, each
  chained through 30/k seeds, cost the same seed time and k nominal starts of 3.5 ns instead of
  one. Not run.
- A shorter nominal start: the CI's chains read the nominal spacings 0.035-0.13 deg away from
  their 3.5 ns values when cut at 2.5 ns (0.21-0.30 deg at 2.0 ns), and ck0's frequency still
  fell by up to 0.2 % from 2 to 3.5 ns at ff_cold. Kept at 3.5 ns.
- A shorter segment: it is half Rb Cc and four cycles, of which the last three whole ones are
  measured (two, and one before them for the drift check), so only the half cycle of alignment
  on average could go, with stops placed on ck0's edges. Not done.

**The row's own noise.** In the CI's runs the same seeds read one cycle earlier (the drift
check's window) give the row 0.026 / 0.030 / 0.024 deg higher (tt / ss_hot / ff_cold); over 30
seeds a 3 sigma point also spreads by about 0.2 deg between seed sets. A move below about
0.03 deg is inside the first.

**Runs** (`signoff sim signoff/fcpll.toml quadrature --corner C`, schematic, 30 seeds; before:
the CI's runs above; core-minutes are the bench's count, then /usr/bin/time around the whole
run; the machine was shared by 8-11 ngspice processes throughout):

| corner | run | error_3sigma_deg (worst: ck0->ck90, 4.5 GHz) | 4.0 / 4.5 GHz | mean / std | drift max | return gap 4.0 / 4.5 | nominal error | duty min-max | f_nominal 4.0 / 4.5 GHz | chains' time points | core-minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | before (CI, 1 ps) | 1.773 | 1.647 / 1.773 | -0.006 / 0.589 | 0.099 | 0.023 / 0.036 | 0.044 | 49.74-50.51 % | 3.99739 / 4.49923 | 42447 + 39003 | 8.76 |
| tt | reltol 1e-3 (db84bae) | 1.767 | 1.637 / 1.767 | -0.006 / 0.587 | 0.117 | 0.028 / 0.052 | 0.052 | 49.73-50.52 % | 3.99746 / 4.49854 | 33975 + 31216 | 8.71; 8.8 |
| ss_hot | before (CI, 1 ps) | 1.777 | 1.676 / 1.777 | -0.006 / 0.591 | 0.098 | 0.050 / 0.075 | 0.036 | 50.85-51.61 % | 4.00293 / 4.50352 | 45876 + 42433 | 9.14 |
| ss_hot | reltol 1e-3 (597e3ea) | 1.808 | 1.657 / 1.808 | -0.016 / 0.597 | 0.118 | 0.045 / 0.052 | 0.046 | 50.84-51.61 % | 4.00286 / 4.50317 | 36703 + 33944 | 8.48; 9.1 |
| ff_cold | before (CI, 1 ps) | 1.759 | 1.666 / 1.759 | -0.006 / 0.584 | 0.118 | 0.051 / 0.026 | 0.028 | 49.39-50.22 % | 3.99089 / 4.49390 | 39655 + 36206 | 9.78 |
| ff_cold | reltol 1e-3 (597e3ea) | 1.759 | 1.669 / 1.759 | -0.005 / 0.585 | 0.126 | 0.011 / 0.062 | 0.015 | 49.38-50.22 % | 3.99067 / 4.49361 | 31712 + 28953 | 9.18; 9.3 |
| ff_cold | reltol 1e-3, search retry at 1.5 ps (1d7f54b) | stopped: seed 23, 4.5 GHz, drift 0.177 deg | - | - | - | - | - | - | - | - | 7.55 (453.2 s, its count to the stop) |
| ff_cold | 1.25 ps, reltol 1e-4 (8b8c48e) | stopped: the return segment 0.180 deg from the nominal one at 4.5 GHz | - | - | - | - | - | - | - | - | 8.94 (536.5 s, its count to the stop) |
| ff_cold | after: chain at 1 ps, search retry at 1.5 ps (50c4d09) | 1.767 | 1.652 / 1.767 | -0.008 / 0.586 | 0.108 | 0.052 / 0.082 | 0.021 | 49.40-50.22 % | 3.99104 / 4.49428 | 39654 + 36204 | 9.06; 9.1 |
| tt | after (5ba3d0b, the same bench files as 50c4d09) | 1.773 | 1.647 / 1.773 | -0.006 / 0.589 | 0.099 | 0.023 / 0.036 | 0.044 | 49.74-50.51 % | 3.99739 / 4.49923 | 42447 + 39003 | 9.07; 9.2 |

The bench as it stands is the 1 ps chain with reltol 1e-4, as before, and a search retry at
1.5 ps where 2 ps stalls. At tt and ss_hot no search run stalls, so their decks are the CI's
and read its figures: tt, run again, repeated every seed's spacings exactly, at 9.07
core-minutes against the CI's 8.76. At ff_cold the
eight search runs took 69.2 s (116.7 s with their 2 ps tries in the CI) and found vctrl 0.1 and
0.2 mV higher (0.3862 / 0.3549 V); that alone moved the seeds' spacings by 0.032 / 0.041 deg
rms (0.107 / 0.135 deg at most) and the row by +0.008 deg (4.0 GHz: -0.014), the same spread
as the step changes above, inside the row's own noise of about 0.03 deg. The runs with reltol
1e-3 moved the row by -0.006 / +0.030 / +0.000 deg (tt / ss_hot / ff_cold) before one failed.

**Cost.** The aim of 6 core-minutes is not met. The bench costs what it did at tt and ss_hot
(8.76 / 9.14 core-minutes in the CI) and 9.06 at ff_cold here (9.78 in the CI), under a load
of 8-11 on the 8 cores. The chain is the cost (about 460 s of the 520-590 s a corner, every
point at the 1 ps cap), and each cheaper chain tried fails one of the bench's own checks
somewhere: 2 ps the drift check everywhere, 1.25 ps with reltol 1e-3 the drift check and
1.25 ps with reltol 1e-4 the return check at ff_cold. What is left is what the notes above
name: a shorter bias time constant in the buffers' first stage (a design change), or stops
placed on ck0's edges to save half a cycle a segment (about 10 %).
