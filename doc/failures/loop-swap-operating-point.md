# loop: the operating point failed when the detector was swapped in

- What failed: the behavioural loop deck with the transistor detector (make behavioural, step
  `pfd`) stopped at the start: "Transient op failed ... trouble with node vdd".
- Causes, found one at a time:
  1. The deck fed 10 uA bias currents into pins that no block took while the pump and bias were
     behavioural (a current source into a floating node has no DC solution).
  2. The phase integrator was held at a phase where fb sat exactly at VDD/2, the detector's
     switching threshold, for the whole operating point search.
- Fixes: bias currents are written only for the transistor blocks that sink them; the integrator
  is released a quarter cycle before a rising fb edge (fb held low, far from any threshold), with
  the release time chosen so that the paired fb edge still comes 1 ns after the first ref edge.
- A third cause, met in the same runs and later at ff_cold in the whole-IP oscillator runs: the
  supply pin was fed through 0.1 ohm with nothing on it but the wire load, a node with a time
  constant of about 1e-17 s, and the time step stalled there ("trouble with node vdd"). The
  benches now put the chip grid's local decoupling, 10 pF {cfac}, at the IP's supply pin.
