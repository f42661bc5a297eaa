# Ripple bench: check points outside their 25 % tolerance

**What failed.** The ripple bench checks its sweep at two frequencies against transients of
its own (doc/benches.md, doc/ripple.md). On the final bench (`make ripple` on commit
f4b6053, schematic) three of the twelve comparisons miss the 25 % tolerance, so the bench
exits 4 at every corner and its sweep is not confirmed there:

| corner | 50 MHz figure | 50 MHz ring, open loop | 2 MHz figure | 2 MHz ring, open loop |
|---|---|---|---|---|
| tt | +3.8 % | +35.3 % (missed) | +2.2 % | +2.6 % |
| ss_hot | +6.3 % | -41.5 % (missed) | -21.5 % | -23.7 % |
| ff_cold | +9.7 % | +31.0 % (missed) | +0.0 % | +0.0 % |

(the sweep's figure against the transient's, in per cent of the transient's)

**Causes found.**
- Every miss is the ring's open-loop term at 50 MHz; the figures there agree within 10 %,
  since the sweep's buffers and dividers (summed in magnitude, an upper bound) carry a share
  that the transient's outputs only partly show.
- At tt the running ring's vreg carries 0.204 mV at 50 MHz where the AC run predicts 0.233 mV,
  and its TIE gives an effective gain from vreg of 1.92 GHz/V where the fitted settling gives
  2.13. Neither the load model nor the buffers explain the first: by hand at tt (decks of commit
  64cf570) the regulator on the ring's measured running load (3.28 mA, 3.7 mS) gives 0.2333 mV
  in AC and 0.2317 mV in transient, and the 50 MHz pair without the buffers and div2 gives
  0.206 mV. The running ring's switching current is not in any linear model of its load.
- At ss_hot the regulator is not linear for 20 mV: with about 0.1 V of headroom its transient
  on the ring's running load gives 0.511 mV of vreg at 2 MHz against 0.388 mV in AC, and the
  running ring's 50 MHz pair 0.362 against 0.208 mV, so the sweep reads low there (the window
  is larger than the table says).

**Attempts.**
1. The ring's gain from vreg from 2 ns steps of vreg (the VDD steps first): at tt the ring term
   at 50 MHz read +41 % (by hand, a version between commits 684bf94 and 64cf570). The gain fell through each step
   (2.31, 2.01 and 1.87 GHz/V in 0.7-2, 2-3 and 3-4 ns of a 4 ns step).
2. 4 ns vreg steps read in thirds and fitted with a settled value and one decaying part
   (make ripple on 0214d04 and d3fc874): +33.7 % at tt; the ring's direct gain from VDD read +53.5 MHz/V at ff_cold,
   the ring's settling after its start, which doubled the ring term there (+234 %).
3. vreg's steps first and the direct VDD gain read against a twin copy on a steady VDD (commit
   f4b6053): the direct gain falls to 0.5-0.6 MHz/V, and the gaps are those above.

The sweep's figures stand in doc/ripple.md with these gaps beside them; a sweep that tracks
the paths' phases and the regulator's large-signal response is the next step.
