# loop: locked near the ends of the vctrl window (make window-ends)

- What was open: the transistor loop had been locked only at N = 16 and 18 in the band the
  controller's search picks, so its lock points sat inside the window (0.31-0.43 V in the
  clean-clone CI of 23a4a98); the static phase error near the window's ends (0.25 and
  0.45 V), where the pump's up/down mismatch is largest, was not measured (second review of
  the plan, case 5).

- What runs: `make window-ends` (`FCPLL_CORNER=C tclsh benches/loop.tcl window-end V` for
  each pair in WINDOW_ENDS, default ss_hot:0.45 ff_cold:0.25, where the pump bench puts the
  larger mismatch at each end; doc/failures/cp-window-ends.md). The bench measures f at V in
  the probed bands on the whole transistor IP (the loop bench's band search, on f(V) in place
  of f(vpre)) for N = 12, 14, 16 and 18, takes the pair (N, band) with the smallest gap,
  measures that band's curve, and runs the settling run of the loop bench on it (detector,
  pump, bias and ladder on transistors; ring and dividers behavioural on the measured curve;
  the ring's control capacitance on vctrl; paced, KLU) from the preset and a 1 ns phase error
  until the lock has held 50 cycles plus 15, with no phase step. The in-lock runs on
  transistors are not made here.

- Why not in the loop bench: each end costs about 15 core-minutes (the band search at the end
  about 6, the settling run about 9 at ss_hot), so two ends would take the loop bench to about
  twice its aim of 15 core-minutes a corner.

- Results (schematic; settling run with the behavioural ring):

  | end | corner | N, band | gap at V | lock point (curve) | vctrl settled | lock | static phase error | cost | run |
  |---|---|---|---|---|---|---|---|---|---|
  | 0.45 V | ss_hot | 12, band 6 | -0.04 % | 0.466 V | 0.468 V | 321.01 ns | +4.18 ps (7.5 ps pp over the last 50 cycles) | 15.5 core-minutes, 15.8 min wall (paced run held) | make window-ends at ss_hot on a2a9d5e, before the ring's bias re-design was merged |
  | 0.25 V | ff_cold | | | | | | not run yet | | |

  At ss_hot the other N came further from 0.45 V: N = 14 band 4 -3.3 %, N = 16 band 2
  -2.7 %, N = 18 band 0 +1.1 %. The pump's own mismatch at that lock point (operating points
  of bias, ladder and pump, up alone and down alone) was -7.8 % (63.9 / 69.1 uA); the static
  error of 4.2 ps against the limit of 15 ps holds it. The 0.45 V end is a lock point the
  controller's search at vpre does not pick at N = 12 (it takes the band nearest 3.0 GHz at
  0.35 V); the run places the loop there on purpose.
