# Start-up bench: its cost against an aim of 3 core-minutes a corner

**What failed.** The start-up bench cost 4.03 / 4.18 / 4.65 core-minutes at tt / ss_hot /
ff_cold (its own count, cpu_s 241.7 / 250.9 / 278.7, in the last clean-clone CI, of 831ee9b;
the bench and blocks there differ from this tree only in comments), against an aim of at most 3.

**Where the time goes** (that CI, CPU seconds): run A (the regulator's start with the ring
off, 12.29 us by gear) 119 / 128 / 124, run B (2 ns before en_ring and 12 ns after it, trap at
1.5 ps) 122 / 123 / 154. Run A is paced by its 1 ns largest step: at least 12291 time points,
while the circuit after en_reg only settles (the ring held off, the reference not running).

**Attempt 1: run A at a 10 ns largest step (kept).** The same deck (tt, run A of that CI)
with the largest step 10 ns instead of 1 ns took 25.4 s of CPU against 119.4 s. Against the
1 ns run, on its 49 ns output grid, vreg moved by at most 0.26 mV, vref by 0.71 mV and vctrl
by 0.14 mV during the rise, and every node's last value (what run B starts from) by at most
0.11 mV (the divider's internal nodes). Joined with the same run B, every figure the bench
prints read the same to the digits printed (vreg_err_at_ring_pct 0.344543, vreg_settle_us
6.04217, vreg_final_v 0.547966), except vreg_tail_after_ring_mv, 0.0191278 against 0.0191307.
At ss_hot the same step stopped: run A of that CI's ss_hot deck at a largest step of 10, 5 and
3 ns stopped on a too-small step at node vdd 1.983-1.986 us after the start, where vreg rises
through about 0.37 V and the output buffers' level shifters flip (9.9-20.8 s of CPU each). At
2 ns it ran through in 86.8 s (1.5 ns: 101.2 s; the bench's 1 ns: 127.9 s in the CI), and
joined with the CI's run B it read every figure as the 1 ns run did (vreg_err_at_ring_pct
0.537654 against 0.537655, vreg_tail_after_ring_mv 0.718575 against 0.718584, every other
figure to the digits printed); its last node values were within 0.23 mV of the 1 ns run's.
So run A takes the first of 10, 2 and 1 ns that runs through; a run that stops keeps its log as
run_a.<step>.log, and its CPU is counted. The bench prints the step it used
(run_a_largest_step_ns).

**Attempt 1b: run B from 1.1 ns before en_ring (kept).** In the CI's runs B every saved node
(vreg, vctrl, vref, vpre, the ring's nodes) stayed within 20 uV over the 2 ns before en_ring
at each corner, with the ring held off: 1351 of run B's 9388 time points held a settled state.
Run B now starts 1.1 ns before en_ring, 0.1 ns before the reference's first edge.

**Attempt 2: run B at a larger step (not kept).** Run B of the same CI deck at 3 ps stopped
0.15 ns after en_ring on a too-small step at node vdd; without the 10 pF decoupling capacitor,
and with vdd driven through 1e-12 ohm, it stopped the same way at vdd (0.15 and 1.57 ns after
en_ring). At 2 ps its operating point from run A's nodes failed ("Transient op failed").
Run B stays at 1.5 ps.

**Runs** (`signoff sim signoff/fcpll.toml startup --corner C`, schematic, on this branch; the
figures before are the CI's above):

RESULTS_STARTUP
