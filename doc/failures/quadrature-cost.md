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

## With the seeds set by alter (the bench as it stands)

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
