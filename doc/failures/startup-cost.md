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

| corner | run | vreg_err_at_ring_pct | vreg_settle_us | vreg_final_v | vreg_tail_after_ring_mv | vreg_dip_after_ring_pct | ring_first_edge_ns | ring_period_err_pct (cycle) | ring_settled_period_ps | cycles, latched | startup_ok | run A, run B (CPU s) | core-minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | before (CI) | 0.344543 | 6.04217 | 0.547966 | 0.0191307 | 0.348259 | 0.605564 | 0.344044 (5) | 443.072 | 25, 0 | 1 | 119.5, 122.1 | 4.03 |
| tt | after (cfd3191; run A at 10 ns) | 0.344543 | 6.04261 | 0.547966 | 0.0191329 | 0.34826 | 0.605564 | 0.344044 (5) | 443.072 | 25, 0 | 1 | 27.4, 163.0 | 3.17; 3.2 |
| ss_hot | before (CI) | 0.537655 | 9.43449 | 0.56975 | 0.718584 | 0.54095 | 0.0541351 | 0.364527 (5) | 545.395 | 21, 0 | 1 | 128.0, 122.9 | 4.18 |
| ss_hot | after (cfd3191; run A at 2 ns after 10 ns stopped) | 0.537659 | 9.43518 | 0.56975 | 0.718606 | 0.540954 | 0.0541351 | 0.364527 (5) | 545.395 | 21, 0 | 1 | 20.1 + 72.0, 131.6 | 3.73; 3.8 |
| ff_cold | before (CI) | 0.323602 | 3.73146 | 0.538463 | 0 | 0.328975 | 0.493136 | 0.365344 (5) | 348.056 | 32, 0 | 1 | 124.3, 154.5 | 4.65 |
| ff_cold | after (597e3ea; run A at 10 ns) | 0.323602 | 3.73174 | 0.538463 | 0 | 0.328975 | 0.493136 | 0.365344 (5) | 348.056 | 32, 0 | 1 | 34.7, 146.4 | 3.02; 3.1 |

vreg_settle_us and vreg_settle_unloaded_us moved by 0.3-0.7 ns: run A's output grid is
t_a / 250 (about 49 ns), and t_a moved by 0.9 ns with run B's earlier start. Every other
figure repeated to the digits printed, or within 0.00002 mV and 0.000005 %. Run B took 8788
time points against 9388 (tt), and more CPU than in the CI because the machine ran under a
load of 8-18 on its 8 cores (run B at tt: 18.5 ms a time point against 13.0 in the CI).

**Attempt 3: run A split where 10 ns stops (not kept).** At ss_hot run A as two runs, A1 to
3 us at 2 ns through the level shifters' flip and A2 from A1's last nodes at 10 ns, stopped
again: A2 at 10 ns stopped at node vdd 95 ns after its start (vreg at 0.460 V, still rising),
so A2 ran at 2 ns as well (signoff sim on 7156a5f): run A cost about 100 s (the 10 ns try 19.8,
A1 30.3, A2's 10 ns try 4.4, A2 at 2 ns 45.6), against 92 s for the 10 ns try and one 2 ns run
(20.1 + 72.0), and the bench 219.4 s against 223.5. Taken back out.

**State.** The aim of 3 core-minutes is met at ff_cold only on this loaded machine (3.02; 3.17
at tt and 3.73 at ss_hot). Run A now costs 27-35 s at tt and ff_cold and 92 s at ss_hot,
against 119-128 s; with the CI's load, run B at its 8788 time points would cost about 115 /
115 / 144 s, so the bench about 2.4 / 3.4 / 3.0 core-minutes (tt / ss_hot / ff_cold). What is
left is run B (12 ns at 1.5 ps, set by the settled period over the last eight of at least 20
periods, which ss_hot's 545 ps period only just fits) and, at ss_hot, run A's 2 ns step
through the level shifters' flips.

**On the tree with main merged (3e2acd9, main's ladder, divider and detector changes and the
10 ps hold on VDD's ramp).** `signoff sim ... startup --corner tt`: startup_ok 1,
vreg_err_at_ring_pct 0.34312, vreg_settle_us 5.7968, ring_period_err_pct 0.34406 (cycle 5),
first edge 0.60556 ns, 25 cycles, none latched; there run A's 10 ns step stopped and it took
2 ns (run_a_largest_step_ns 2), cpu_s 185.2 (3.09 core-minutes). ss_hot and ff_cold were not
run on that tree.
