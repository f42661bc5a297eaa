# loop: the settling run's cost (open)

- What costs: the settling run (detector, pump, bias and ladder on transistors, ring and
  dividers behavioural) takes about 24 min for 0.8 us at tt. Profiled by hand at tt, 60 ns of
  the same deck (curve 3.955 GHz + 1.17 GHz/V about vpre, schematic), `rusage all`:

  | largest step | timepoints | iterations | rejected | analysis time | end |
  |---|---|---|---|---|---|
  | 2 ps | 30 151 | 65 837 | 2 | 121.7 s | 60 ns, clean |
  | 4 ps | 5 295 | 12 499 | 16 | 15.2 s | stopped at 21.02 ns (first ref edge) |
  | 10 ps | 1 825 | 5 237 | 16 | 6.3 s | stopped at 17.97 ns (first fb edge) |
  | 50 ps | 19 | - | 15 | 1.3 s | stopped at 0.036 ns |

- Where the time goes: the step sits at the 2 ps cap at every point (30 151 points for 60 ns),
  so the cost is set by that cap alone, not by the edges; 89 % of the time is matrix load
  (device evaluation: 108.9 of 121.7 s), about 4 ms a point at 2.2 iterations. The detector
  holds 158 of the deck's ~230 transistors, so most of each load is the detector evaluated
  between edges where nothing in it moves.
- Why the cap cannot simply rise: at 4, 10 and 50 ps the run stops with "timestep too small
  ... trouble with node vdd" at the next input edge of the detector (the step is cut by 8 some
  13 times to 1e-23 s: Newton does not converge at that point at any step, so it is not a
  truncation-error limit). Not cured at 10 ps by: method=gear, rshunt=1e12, itl4=100,
  gmin=1e-10, abstol=1e-9 with vntol=1e-4, the supply resistor at 1e-6 ohm, or an fb edge five
  times slower (each run by hand; the same stop at 17.97-17.98 ns, on node vdd).
- Cause: not found yet. The failure is a Newton failure at a detector input edge entered
  from a long step, on the supply node the detector draws from.
- Next steps: (1) run the deck with the detector behavioural and the pump on transistors at a
  10 ps cap, to see whether the detector alone makes it; (2) a breakpoint-limited step
  (a PWL source whose corners sit on each ref edge and each predicted fb edge) so that edges
  are entered from a short step while the step between edges grows; (3) with the cause found,
  the settling run at a 10-20 ps cap would cost 2-4 min instead of 24.
