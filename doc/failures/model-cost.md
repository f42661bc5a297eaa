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
