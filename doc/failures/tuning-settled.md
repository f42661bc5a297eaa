# tuning: the third period against settled runs (kvco_ratio)

**What failed.** The tuning bench reads each point's frequency from the third period after a
start from `uic`, which lies inside the ring's start drift (up to 1.2 % over its first four
cycles, design review of the corners, R24). The review ran the ring and bank alone at tt,
25 C, with vreg forced at 0.55 V and vctrl held 2 ns a level in one run, and read chord gains
of 1.16 and 1.42 GHz/V for band 3 (ratio 1.22), where the bench printed a kvco_ratio_max of
1.02-1.08 at 0 and 100 C.

**Check added.** At every corner and temperature the bench runs the band holding 4 GHz again
at 0.25, 0.35 and 0.45 V, settled. Each settled run lasts 16 periods. The first four are the
start. The next four are the drift check, whose mean must lie within 0.2 % of the mean of the
eight that follow, and the frequency is that of those eight. A run that fails the check is made
once more eight periods longer, and a second failure fails the bench. The bench prints
`kvco_reading_error_pct`, the larger difference of the band's two chord gains read from third
periods against the settled ones, as a share of the settled gain. Where it exceeds 2 %, every
band of the window is run settled and kvco_ratio_max comes from those runs. Otherwise it comes
from the third periods, since settling every band of the window costs about three times the
runs it replaces (about 30 runs of 16 periods against 30 of four). kvco_ghz_per_v now comes
from the settled runs.

**What the runs show** (schematic, tuning bench by `signoff sim`: tt on commit d63bc2d,
ss_hot and ff_cold on a976cd1, whose drift check allowed 0.1 % and otherwise measured the
same):

| corner, temp | kvco_reading_error_pct | kvco_ratio_max (third periods) | kvco_ghz_per_v (settled) | drift checks |
|---|---|---|---|---|
| tt, 0 | 0.41 | 1.0374 | 1.588 | +0.05 to +0.08 % |
| tt, 100 | 0.63 | 1.0643 | 1.435 | -0.005 to -0.002 % |
| ss_hot, 0 | 0.08 | 1.0163 | 1.543 | not kept |
| ss_hot, 100 | 0.68 | 1.0463 | 1.419 | not kept |
| ff_cold, 0 | 0.08 | 1.0544 | 1.663 | +0.01 to +0.05 % |
| ff_cold, 100 | 0.68 | 1.0818 | 1.479 | -0.095 % at each level |

No corner reached 2 %, so kvco_ratio_max still comes from third periods, and every figure of
the bench is the one of the bench before within 0.2 % (doc/failures/tuning-cost.md).

In the bench's own chain (vreg made by the regulator, the eight output buffers and their
loads on the ring) the third period is 0.2-0.35 % slower than the settled period, alike at
the three levels, so the chord gains it reads agree with the settled ones within 1 %. The
period sequence of band 3 at tt, 0 C, 0.35 V (ps): 328.4 (the start), 255.3, 255.7 (the
third, read), 255.5, 255.3, 255.1, 255.0, 254.9, 254.9 and 254.9 over the eight measured. A
run of band 3 at tt, 25 C (a development copy of the bench, the same chain, 40 periods) gave
settled chord gains of 1.57 and 1.51 GHz/V (ratio 1.04). The review's 1.22 is not found in
this chain. Its set-up (vreg forced, no buffers, vctrl stepped within one run) was not run
here, so where the difference comes from is not isolated.

After about ten periods the period lengthens again slowly, about 0.01 % a period (band 3 at
tt, 25 C: from 259.34 ps at period 10 to 260.20 ps at period 38, at 0.25 V), while vreg rose
by 0.5 mV, which would shorten it. Its cause is not isolated. At ff_cold, 100 C it put the
drift check at -0.095 % at all three levels, so the check allows 0.2 %: the check's block and
the eight measured lie six periods apart, and the start drift it guards against is up to
1.2 %.

## On the ring with the filtered fixed head

The same bench on the merge of the ring whose fixed head's gate is filtered (commit bc69586,
`signoff sim`, schematic):

| corner, temp | band (4 GHz) | kvco_reading_error_pct | kvco_ratio_max (third periods) | kvco_ghz_per_v (settled) | drift checks |
|---|---|---|---|---|---|
| tt, 0 | 2 | 1.09 | 1.0358 | 1.785 | -0.012 to +0.056 % |
| tt, 100 | 3 | 0.96 | 1.0625 | 1.516 | -0.065 to -0.016 % |
| ss_hot, 0 | 1 | 0.79 | 1.0241 | 1.629 | +0.005 to +0.057 % |
| ss_hot, 100 | 1 | 1.37 | 1.0491 | 1.445 | -0.038 to +0.007 % |
| ff_cold, 0 | 5 | 1.12 | 1.0546 | 1.856 | -0.074 to +0.008 % |
| ff_cold, 100 | 7 | 0.58 | 1.0765 | 1.546 | -0.095 to -0.053 % |

The reading error is larger than on the ring before (0.6-1.4 % against 0.1-0.7 %), but stays
under 2 % at every corner, so kvco_ratio_max still comes from third periods.

## On the ring with steered heads

The same check on the ring whose heads are steered into a dummy load while it is disabled
(`signoff sim`, schematic, the tuning bench of this round on 6495f59): kvco_reading_error_pct
1.78 / 1.73 at tt, 1.44 / 1.78 at ss_hot and 1.53 / 1.32 at ff_cold (0 / 100 C), against
1.05 / 0.92, 0.90 / 1.25 and 1.01 / 0.56 on the balanced pairs before the steering (77a638d).
The third period lies further inside the start drift, and the reading error is within 0.22 %
of the 2 % at which every band of the window is run settled. In this round's bench the band
holding 4 GHz reads its 0.25 and 0.45 V third periods from its settled runs, which are the
same decks made longer (doc/failures/tuning-cost.md).
