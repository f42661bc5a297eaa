# pump: up/down mismatch at the window's ends

- What was open: the pump's mismatch at vctrl 0.25 and 0.45 V with the pump on the bias block's
  resistor-defined current was known only from hand DC runs (-6.1 % at 0.45 V, ss_hot; +6.7 %
  at 0.25 V, ff_cold). The pump bench's deck 1 fed each pump from an ideal 10 uA source.

- Change: deck 1 of the pump bench now gives each of its three pumps (vctrl held at 0.25, 0.35
  and 0.45 V) its own bias block and ladder, as in the top level (ibias_cp from the bias
  block, the ladder on iref, the regulator's bias input loaded by its NMOS diode), at the trim
  code whose vref lies nearest 0.55 V. The transient starts from the deck's operating point
  with the detectors stood in for, and each detector's nodes in their cleared state.
  measure/pump.py prints icp_mismatch_ends_max_pct, the larger magnitude of the two ends, and
  the end it comes at. Deck 1 alone is signoff's bench `pump` (`tclsh benches/pump.tcl icp`),
  held by the project row pump_mismatch (at most 10 %).

- Figures, `FCPLL_CORNER=C tclsh benches/pump.tcl icp` on commit 39eae88, schematic
  (mismatch = (Iup - Idn) / mean, in per cent; currents in uA):

  | corner | trim | 0.25 V up / down | mismatch | 0.35 V | 0.45 V up / down | mismatch | worst |
  |---|---|---|---|---|---|---|---|
  | tt | 4 | 81.62 / 77.93 | +4.63 | +0.54 | 77.24 / 80.38 | -3.98 | 4.63 at 0.25 V |
  | ss_hot | 3 | 69.84 / 66.79 | +4.46 | -0.19 | 64.77 / 69.05 | -6.40 | 6.40 at 0.45 V |
  | ff_cold | 5 | 102.3 / 96.06 | +6.26 | +1.97 | 96.64 / 99.30 | -2.72 | 6.26 at 0.25 V |

  Each run costs about 1.1 core-minutes (ngspice, one thread; 62-64 s of CPU for the bench).
  The ends match the hand runs within 0.5 points: the up source's headroom falls as vctrl
  rises (hot, slow: 0.45 V) and the down sink's as it falls (cold, fast: 0.25 V).
