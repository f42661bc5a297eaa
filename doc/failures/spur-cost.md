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
