# quadrature: the 3 sigma statistic, the seeds' start and vreg

**What failed.** The quadrature row (the specification's limit: at most 3 deg at 3 sigma, no
trim) was read three ways that the specification's readings, section 3, do not allow:

- the figure took each seed's absolute worst departure and gave its mean + 3 std, which for a
  zero-mean Gaussian error is about 2.6 sigma, not 3;
- each seed restarted from the nominal run's saved node voltages, while ngspice starts the
  devices' internal nodes at 0 V, so every seed was measured inside a restart transient;
- vreg came from a table typed per corner, not from this bench's own run.

**What the bench does now** (benches/quadrature.tcl, measure/quadrature.py):

- For each spacing (ck0->ck90, ck90->ck180, ck180->ck270, ck270->ck0) and each frequency, the
  signed error (spacing - 90 deg) over the 30 named seeds gives abs(mean) + 3 std (ddof 1); the
  worst over spacings and frequencies is `error_3sigma_deg`, printed with `worst_spacing`,
  `worst_f_ghz` and each output's mean duty at that frequency.
- One deck a frequency. It starts without mismatch and settles (3.5 ns); then, at a stop every
  1.4 ns, every device of ring, bank, buffers and tap gets the next seed's delvtrand by `alter
  @n.<instance>...<device>[delvtrand]` and the run resumes from its own state: node voltages,
  device-internal nodes and charges carry on. The draws are those of the mismatch copies
  (fcpll::mismatch_alters walks the cells as fcpll::mismatch_write does, nested ringbias
  included; a unit test compares them device by device). After the last seed every delvtrand
  goes back to 0 and the nominal segment runs once more; it must read the first within 0.1 deg.
- Each segment is measured over its last two whole ck0 cycles, after a drift check against the
  two cycles one cycle earlier: a spacing that moved by more than 0.15 deg fails the run.
- vreg: a DC sweep of bias, ladder and ldo at the default trim (3'b100) gives vreg against the
  current drawn from it; each ring run's mean current sets the next run's vreg, and the chain
  checks that its own nominal segment's current gives back the vreg it ran on within 2 mV
  (`vreg_check_mv`). At tt the regulator gives 0.548 V at the ring's 3.5 mA (the typed value was
  0.563 V). The divn counter is not in this bench, so its current (it runs at f/2 on vreg) is
  not in the load.

The ngspice User's Manual (interactive interpreter, the commands alter and stop) gives both
pieces: a parameter of a device inside a subcircuit instance is reached by its flattened name
(`@m.xm1.msub1[w]`, here `@n.xob90.ni1n[delvtrand]`, the OSDI devices' letter n), and a
transient stopped at a `stop when time = t` breakpoint runs the commands after `run` (alter)
and goes on from where it stopped at `resume`. A threshold step taken this way moves the
spacings within the next cycle.

**Start-up tails found on the way.** With seeds set by alter, two slow tails of the old start
showed, each longer than any seed's own:

- The band bank's plates of the bits that are off are held at vreg by a weak pull-up (R C much
  longer than a period). From 0 V they charged for tens of ns: a hand run of the bench's
  nominal deck at tt (band 3, vctrl 0.264 V, 10 ns) fell from 4.07 to 3.88 GHz and its
  ck90->ck180 spacing moved from 90.42 to 90.10 deg between 3 and 10 ns. With the plates
  started at their running level (vreg plus the node's start less the ring's measured mean)
  the same deck held 3.863-3.866 GHz and every spacing within 0.05 deg of 90 from 2 ns on. The
  old bench's search read its frequencies inside this tail, about 3.5 % high at tt.
- After the ring's re-design the fixed head's gate sits behind an 8 us filter that a start
  bypasses for about 70 ns, so a run from 0 V stayed in its start for its whole length. The
  ring's current sources now start at their own running operating point (ringbias alone,
  enabled, at the run's vctrl and vreg), with the supplies, the ring's enable buffer and its
  rail at their levels. The first time step still moves the filtered gate by about 3 mV (the
  devices' internal nodes start at 0 V), and the filter holds that for the run; the search runs
  start the same way, so band and vctrl are found for it. For the same reason each seed's
  fixed-head current keeps the nominal reference's gate level (the filter holds it for 8 us):
  the seed's own mismatch of the reference reaches the head's gate only below 20 kHz. That
  moves every stage's current alike, so the ring's frequency, not its spacings.

**Runs.** Schematic, 30 named seeds, `signoff sim signoff/fcpll.toml quadrature --corner C`:

| corner | tree | error_3sigma_deg | worst | 4.0 / 4.5 GHz | duty at the worst f | drift max | core-minutes |
|---|---|---|---|---|---|---|---|
| tt | before the ring's filtered head (bench of b658949, read with 38f5d83's limits) | 1.74 | ck270->ck0, 4.5 GHz (mean -0.01, std 0.57) | 1.60 / 1.74 | 49.7-49.8 % | 0.126 deg | 11.6 |
| tt | with main's filtered head merged (bench of a621253; its run stopped in the measurement on the nominal segment's start cycles, the same folder read with 54635ce's measurement) | 1.74 | ck180->ck270, 4.5 GHz (mean -0.05, std 0.56) | 1.64 / 1.74 | 49.8 % each output (49.3-50.3 % over all) | 0.060 deg | 12.0 |
| ss_hot | with main's filtered head merged (bench of 54635ce) | 1.72 | ck270->ck0, 4.5 GHz (mean -0.10, std 0.54) | 1.65 / 1.72 | 50.7-50.8 % each output (50.3-51.2 % over all) | 0.069 deg | 11.5 |
| ff_cold | with main's filtered head merged (bench of 54635ce) | 1.73 | ck90->ck180, 4.5 GHz (mean +0.15, std 0.53) | 1.64 / 1.73 | 49.5-49.6 % each output (49.1-50.1 % over all) | 0.075 deg | 11.0 |

Bands and vctrl found: tt band 3 at 0.391 V (4.0 GHz) and band 1 at 0.382 V (4.5 GHz), vreg
0.548 V; ss_hot band 1 at 0.315 V and band 0 at 0.424 V, vreg 0.570 V; ff_cold band 6 at 0.395 V and band 3 at 0.362 V, vreg 0.539 V. The nominal segment's
largest departure is 0.03 deg at tt, 0.05 at ss_hot and 0.06 at ff_cold; the nominal segment run again after
the 30 seeds reads within 0.05 deg of the first at tt and ss_hot and within 0.064 at ff_cold. The old bench read 1.91 / 2.70 / 1.39
deg (tt / ss_hot / ff_cold, clean-clone CI of 23a4a98, the old ring), 2.02 / 2.81 / 1.58 with
its seeds' signed errors taken as now: the rest of the gap is its restart transient and the
bank's plates, which it measured inside.

The row is met at each corner run, so the output buffers are unchanged.
