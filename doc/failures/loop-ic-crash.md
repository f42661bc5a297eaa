# loop: ngspice crashed on the behavioural loop deck

- What failed: the first behavioural loop deck (benches/lib/loopdeck.tcl) ended with a
  segmentation fault before any analysis, leaving an empty log.
- Cause: found by taking lines out one at a time: the deck crashed only when an `.ic` line, the
  XSPICE digital models of the behavioural detector and the ASAP7 model cards (OSDI BSIM-CMG) were
  all present; any two of the three ran. It is a fault of ngspice 45, not of the circuit.
- Fix: no `.ic` in decks that hold XSPICE models. The phase integrator is held at its start phase
  by a strong pull (a PWL `hold` signal in its B-sources) until 2 ns before the preset is released,
  and vctrl starts at vpre through the preset switch. fcpll::ngspice also fails a run whose log
  has no data rows, so a crash with an empty log can never read as a result.
