# loop: reusing one starting point for every band bent the tuning fit

- What failed: to save the operating point of each oscillator run, the loop bench took one
  starting point (band 16, vctrl at vpre) and only moved the bank's plates and vctrl for the
  other bands and levels. The fitted curve then disagreed with single-level runs of the same band
  by 3.5 % at vpre (band 8 at tt: 4.135 GHz fitted, 3.986 GHz measured), and the slope came out
  1.63 GHz/V where the per-band start gave 1.07 GHz/V.
- Cause: the nodes that follow vctrl and the band through the regulator and the ring's
  starving stack started away from their operating point; the ring's frequency was still moving
  a few nanoseconds into the run, inside the first measuring windows.
- Fix: every oscillator run starts from its own operating point again (a few seconds each since
  the detector is stood in for in that operating point).
