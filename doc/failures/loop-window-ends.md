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

- Results (schematic; settling run with the behavioural ring). Each end is `make window-ends`
  (the ff_cold end first, then ss_hot), core-minutes from ngspice's analysis times
  (we_cpu_min_total):

  | end | corner | N, band | gap at V | lock point (curve) | vctrl settled | lock | static phase error | pump mismatch there | cost | run |
  |---|---|---|---|---|---|---|---|---|---|---|
  | 0.25 V | ff_cold | 12, band 13 | -0.20 % | 0.256 V | 0.257 V | 185.01 ns | -1.43 ps (1.25 ps pp over the last 50 cycles) | +6.2 % (102.4 / 96.2 uA) | 13.97 core-minutes, 16.2 min wall (3 ps grid, held) | make window-ends on fbd5fa3 (the bench as in 9c9f782), main's ring of P 580 / N 400 fins, about twelve ngspice on the machine |
  | 0.45 V | ss_hot | 18, band 0 | -0.28 % | 0.465 V | 0.467 V | 313.01 ns | +3.97 ps (7.2 ps pp over the last 50 cycles) | -7.7 % (64.0 / 69.1 uA) | 10.04 core-minutes, 11.3 min wall (5 ps grid, held) | the same make run |
  | 0.45 V | ss_hot | 12, band 6 | -0.04 % | 0.466 V | 0.468 V | 321.01 ns | +4.18 ps (7.5 ps pp over the last 50 cycles) | -7.8 % (63.9 / 69.1 uA) | 15.5 core-minutes, 15.8 min wall (paced run held) | make window-ends on a2a9d5e, before the ring's bias re-design was merged |

  At ff_cold the other N came further from 0.25 V: N = 14 band 8 +0.73 %, N = 16 band 5
  +0.44 %, N = 18 band 2 +1.89 %; at ss_hot from 0.45 V: N = 12 band 6 -1.37 %, N = 14 band 3
  +2.40 %, N = 16 band 1 +3.72 %. The make run took 27.5 min of wall and 26.9 core-minutes
  (user + sys of /usr/bin/time) for both ends. The earlier ss_hot row, on the ring before its
  bias re-design, is kept for comparison. Both ends lock, and the static error stays well inside the
  specification's 15 ps where the pump's mismatch is largest. The 0.45 V end is a lock point
  the controller's search at vpre does not pick at N = 12 (it takes the band nearest 3.0 GHz at
  0.35 V); the run places the loop there on purpose.
