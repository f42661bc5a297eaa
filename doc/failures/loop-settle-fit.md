# loop: the settling run ran away on its fitted oscillator curve

- What failed: in the CI run of this landing the settling run (pump, detector, filter, bias and
  ladder on transistors; ring and dividers behavioural) did not lock at tt or ss_hot: vctrl ran
  to 0.69 V and the phase error swept the whole cycle. The in-lock runs on transistors showed
  the right count and sign at the same corners.
- Cause: the behavioural oscillator used a quadratic fitted to the ring over vctrl 0.25-0.45 V
  (at tt, band 9: 1.07 GHz/V and -6.5 GHz/V^2). Outside that span the quadratic turns over: above
  about 0.43 V its frequency falls as vctrl rises. The 1 ns start drives vctrl about 0.3 V above
  vpre through R1 and C2, onto the falling branch, where the loop's feedback is positive.
- Fix: the ring is measured at vctrl 0.15 to 0.65 V in steps of 0.10 V and the behavioural
  oscillator follows those points piecewise linearly, flat beyond them (it never turns over); the
  lock point is read from the same points.
- Check: that deck, run by hand at tt on band 9's measured points, locked at 373 ns with a
  static phase error of 0.04 ps. The measured ring's gain near the lock point is 0.47 GHz/V, not
  the plan's 1.2, so the loop settles slower: the run is now 0.8 us (0.5 us did not hold 50
  locked cycles).
