# spur: the 30-seed loop

The 30 named seeds run in two decks of 31 pfd + cp copies (seed 0 has no mismatch), vctrl held
at the point of the largest nominal balance offset. Run 1 puts fb at the nominal balance for
every seed; run 2 at each seed's Newton step on the nominal slope; a secant step through the
two gives the seed's balance. What failed on the way:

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

The seeds run at one point, not all three: three points would cost about 12 core-minutes at tt.
You can add the other two points when the load deck (running rings, about 4 core-minutes) is
cheaper.

Cost (ngspice CPU, `signoff sim ... spur`): 12.4 core-minutes at ss_hot against about 10. The
load deck (three pumps on running rings, seven cycles) takes about 4 of them, each seed run
about 4. You can cut it by putting both secant points of a seed in one run (fb at the grid
point below and above the nominal balance in two consecutive cycles, three cycles instead of
four), and by taking the balance slope from the +-20 ps cycles of the load deck (six cycles).
