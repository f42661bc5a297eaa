# loop: a larger time step for the settling run

- Aim: shorten CI, whose longest path is the loop bench at ff_cold (it starts only when a
  tuning point ends, about 19-22 min in, and its settling run takes 24-30 min at a 2 ps largest
  time step, 402 370 points for 0.8 us: the step is held at its maximum nearly throughout).
- What was run: the tt settling deck by hand at a largest step of 4 and 6 ps (with the supply's
  0.1 ohm and with 1 ohm, with trap and with gear): each stopped at the first reference edge
  (21-22 ns, "timestep too small ... trouble with node vdd"). At 3 ps it ran at tt (locked at
  373 ns, static error 0.017 ps, 1.8 ps peak to peak, against 369 ns, 0.012 ps and 1.2 ps at
  2 ps) in about two thirds of the time, and in a CI run it ran at tt and ss_hot but stopped the
  same way at ff_cold; the bench's fallback to 2 ps then started late and made the loop at
  ff_cold the slowest of all.
- Cause: not found. The collapse comes where the detector and pump first switch on transistors;
  it is not the supply pin's own time constant (1 ohm did not help).
- Fix: the settling run keeps 2 ps. The cost was cut elsewhere: the band search needs fewer
  oscillator runs, and the settling run starts as soon as the N = 16 curve is measured, beside
  the N = 18 search and the transistor runs.
