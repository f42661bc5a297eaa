# spur: the 30-seed loop

The 30 named seeds run at each of vctrl 0.25, 0.35 and 0.45 V, one deck of 31 pfd + cp
copies a point (seed 0 has no mismatch), vctrl held. Each copy starts from its idle pump's
operating point, settles for one cycle, then sees fb at the nominal balance -3 and +3 ps; the
secant through the two gives the seed's balance. An earlier form ran two decks at one point
(fb at the nominal balance, then at each seed's Newton step). What failed on the way:

1. The operating point of pfd + cp (even three copies, no ring) does not converge ("timestep
   too small" at node vdd after a minute). Fix: every pump deck starts from `uic`, with the
   dump node and the filter set to the point by `.ic`, and measures the second cycle.
2. 31 copies on one 0.1 ohm supply and one ref source stalled at the first ref edge (node vdd,
   then node ref). Fix: each copy has its own ref and fb sources and its own supply branch, so
   no copy loads a net that the nominal run does not; the supply ramps in 0.2 ns.
3. A 10 ps largest step stalled at the first ref edge; 4 ps runs (2 s per copy and cycle, half
   the cost of 2 ps), but shifts every copy's charge by about 0.12 fC against 2 ps (about
   1.2 ps of offset) while the seed-to-seed differences agree within 0.005 fC. Fix: each
   seed's offset is taken against seed 0 of the same run and added to the nominal balance of
   the loaded run (2 ps step), so the common shift cancels.

4. At ff_cold the 31-copy seed run stalled at the first ref edge at the 4 ps step ("timestep
   too small" at node rg2_s0 of seed 0's detector; `signoff sim ... spur --corner ff_cold`),
   so the bench stopped with no figure, ref_spur included. Three copies of the same deck run
   at both 4 and 2 ps. Fix in the bench: a seed run that stalls runs again at 2 ps (its CPU
   counted). Not yet run at ff_cold with 31 copies.

5. With the seeds at one point only and two 4 ns runs per seed, the bench cost about 12
   core-minutes a corner and ran past its 15-minute time-out on a loaded machine. Fix: the
   seeds run at all three points, one run each, and the cost is cut at its causes (below).

## Seed runs at every point within the time-out

What the cost was made of, measured at tt and ss_hot with this round's pump (schematic):

- Every run is bound by its largest step: 1116 of 1227 steps of a 31-copy seed run at the
  4 ps cap, so the cost is copies x simulated time / cap. A step above 3 ps stalls at the
  first ref edge at tt with 3 and with 31 copies, at 0.6 and at 1.0 ns (trap, trap with
  xmu 0.1-0.2, trtol 1 and gear at 6-10 ps all stall there; gear at 4 ps and trap at 2 and
  3 ps pass). The stalled node is the detector's input behind the 50 ohm source, whose time
  constant is far below a picosecond, so the seed runs take a 3 ps cap (2 ps on a stall).
- KLU gives the same charges as the default solver to four digits on a load deck and is about
  10 % faster there; on a stalling seed run it reached the stall five times sooner. Every
  deck of the bench uses it.
- The first cycle after the start is not usable (seed 0: +0.33 fC against -0.34 fC in the
  next cycle at the same offset), and the pump's mirror gates settle over about 1 ns from
  0 V. Fix: an operating point of the 31 idle pump copies at the point sets every bias node
  by `.ic`, so one settling cycle of 0.8 ns is enough. The charge against seed 0 then holds
  within 0.002 fC from 0.2 ns after the edge to the end of a 1 ns cycle.
- A seed's balance needs two cycles at two offsets near it: the detector's charge per error
  is steeper near balance (about 1.5 Icp between -1 and +1 ps, 1.0 Icp beyond 10 ps, pump
  on a 6 fF load at tt), so a slope from +10 ps misplaces it. The nominal run's balance
  comes from -3 and +3 ps, each seed's from the nominal balance -3 and +3 ps on the 1 ps grid.
- fb falling 3 ps before ref stalled the loaded deck at tt and ss_hot; fb now falls with ref.
- The loaded decks run one point each at a 3 ps cap (the 2 ps cap moved the balance by
  0.08 ps and the 20 ps pulses' charge by 1-2 %, tt, 0.25 V).

Cost at tt on a loaded 8-core machine (load average near 9), `FCPLL_CORNER=tt tclsh
benches/spur.tcl`: with 1 ns seed cycles and a 1.5 ps cap on the ring-gain run, 9.41
core-minutes (ss_hot 9.14): ring gain 0.7, operating points 0.3, loaded decks 2.7, seeds
5.6 (105-126 s a point).

With 0.8 ns seed cycles and a 3 ps cap on the ring-gain run (the bench as committed), on the
same loaded machine, `FCPLL_CORNER=C tclsh benches/spur.tcl`, schematic, pump attempt 3 and
C2 = 0.21 pF:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| static_phase_error_3sigma_ps (worst point) | 2.21 (0.25 V) | 4.41 (0.45 V) | 5.05 (0.25 V) |
| mean / sigma at that point, ps | -0.59 / 0.54 | 2.32 / 0.70 | -2.30 / 0.92 |
| 3 sigma at 0.25 / 0.35 / 0.45 V, ps | 2.21 / 1.72 / 2.07 | 2.64 / 3.12 / 4.41 | 5.05 / 2.56 / 1.83 |
| nominal balance at 0.25 / 0.35 / 0.45 V, ps | -0.44 / 0.00 / 0.60 | -0.21 / 0.97 / 2.55 | -2.03 / -0.62 / 0.21 |
| ref_spur_dbc (worst point) | -82.9 | -88.1 | -77.7 |
| spur_cpu_min | 8.57 | 7.27 | 8.30 |
| of it: seed runs, s | 300 | 269 | 291 |
| loaded decks, s | 169 | 141 | 171 |
| spur_cpu_min, the bench as committed (operating points in groups of eight) | 7.15 | 6.78 | 6.82 |

The last row comes from a second run at each corner after the operating points were split
into groups (31 copies in one operating point failed at tt, 0.35 V, with a pump variant that
was not kept); every figure above repeated to the last digit printed, with the machine less
loaded (load average 4-7).

The held runs' seed 0 lands within 0.02-0.69 ps of the loaded run's balance; each seed's
balance lies inside the -3 to +3 ps bracket or within 3 ps of it at every point. The
ff_cold stall of attempt 4 did not come back at the 3 ps cap with the runs started from the
pump's operating point, so no retry at 2 ps ran at any corner. The core-minutes above are
CPU time with the 8 cores loaded by other runs (load average near 9), as in CI. Gear integration at a 4 ps cap would save about a quarter of a seed run (72 s against
100 s at tt, 31 copies), but it stalled at the first ref edge at ff_cold, so it is not used.

