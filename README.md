# fcpll: forwarded-clock PLL for a die-to-die link on ASAP7

fcpll is the transmit-side clock generator of a die-to-die link: a supply-regulated ring PLL that
multiplies a 250 MHz reference by N = 12, 14, 16 or 18 and delivers 3.0 to 4.5 GHz (4 GHz
nominal) in quadrature, ck0/ck90/ck180/ck270, to the clock driver's input, from 0.70 V +-5 % at
0 to 100 C. The receiver tracks the random jitter the lanes share but not reference spur,
supply-induced jitter or quadrature skew, so those three are what the design is judged on. The
ring runs on a quiet regulated supply (vreg, about 0.55 V) whose regulator cancels its pass
device's ripple through a feed-forward transconductor taken from a replica of the pass device;
the ring's current comes from PMOS current-source heads, one fixed and one set by a degenerated
vctrl transconductor, so its gain holds within 1.1:1 over the window, and a 5-bit band bank of
ideal capacitors sets the range. The fixed head's gate sits behind an 8 us RC filter, bypassed
while the ring is disabled and for about 40 ns after enable, so the noise of the ring's own
current reference does not reach its frequency. The heads run from the regulator's start, and
en_ring steers their current from dummy loads into the ring, so vreg does not step when the
ring starts.
It is a pre-layout design on the ASAP7 predictive FinFET models: every analog block is a
hand-written transistor netlist (blocks/), simulated in ngspice as schematic.

```
 ref 250 MHz  +-----+ up,upb +----------+ vctrl +--------------------------+ p0..p3,n0..n3
 ------------>| pfd |------->| cp       |--+--->| ring, on vreg: 4 pseudo-  |--+--> bandbank
       +----->|NAND |------->| +replica |  |    | diff stages, starved by   |  |  b[4:0] (buffered on vreg)
       |  fb  +-----+ dn,dnb +----------+ lpf   | vctrl                     |  |
       |        |inwin          ^ibias  R1C1||C2 +-------------^------------+  |
       |        v               |         | vctrl            | vreg          |
       |     (logic)       +----+--+  +---+---+ vlo,vhi +-----+-----+ vref +--------+
       |                   | bias  |->| vwin  |<--------| ldo: PMOS |<-----| ladder |<- trim[2:0]
       |                   +-------+  +-------+  vc_lo, | + OTA +   |      | (I x R)|   iref<-bias
       |                    iref, ibias           vc_hi | FF cancel |      +--------+   vpre->preset sw
  +--------+  +------+                                  +-----------+
  | divn   |<-| div2 |<- tap buffer <- p0   (tap, div2, divn on vreg; output restored to VDD)
  | 6..9   |  | TSPC |       outbuf x4 (pre-drivers on vreg, last stage on VDD) -> ck0..ck270
  +--------+  +------+       dummies on p1,p3,n1,n3: every ring node loaded alike
 enables en_reg (bias, ldo), en_ring, en_loop (pfd, cp, vwin): the controller's start-up order
```


## Results

Every row of the specification's locked table and the project's own rows. "Schematic" figures
come from transistor netlists simulated in ngspice (pre-layout); "model" figures from the
phase-domain model (model/) fitted at the corner by the model bench. Status "pending" means the
row stands in signoff/pending with its reason. The figures come from the clean-clone CI of
commit 3d0ffe8 (`.ci/run`, 8 cores, empty HOME, 2453 s in its spec check), unless the run
column names another run. That CI ended SIGNOFF OPEN: 31 of 32 items passed, and band_step,
the one miss, stands in signoff/pending. Only SIGNOFF PASS is signed off.

| row | limit | figure (worst, others) | corner | source | status | run |
|---|---|---|---|---|---|---|
| range_low | <= 3.0 GHz | 2.006 GHz (ff_cold, 100 C); 1.014 at best | ff_cold | schematic | met | tuning bench |
| range_high | >= 4.5 GHz | 4.507 GHz (ss_hot, 0 C; a thin margin, 0.15 %); 5.67 at best | ss_hot | schematic | met | tuning bench |
| band_overlap | >= 10 % | 23.0 % (ss_hot, 100 C); 58.6 at best; over vctrl 0.20-0.50 V; inside the re-centring window (vlo to vhi) adjacent bands do not overlap where band_step exceeds 0.20 V (ss_hot, 100 C) | ss_hot | schematic | met | tuning bench |
| band_step (project row) | <= 0.15 V | 0.233 V (ss_hot, 100 C); 0.126 at best (ff_cold, 0 C) | ss_hot | schematic | pending | tuning bench |
| kvco_ratio (project row) | <= 1.5 | 1.080 (ff_cold, 100 C); 1.027 at best | ff_cold | schematic | met | tuning bench; the third periods read within 1.3-1.8 % of settled runs (kvco_reading_error_pct) |
| bank_step (project row) | >= 0.5 | 0.881 (ff_cold); 0.945 tt, 0.972 ss_hot | ff_cold | schematic | met | bank bench |
| vref_drift (project row) | <= 1 % | 0.121 % (tt); 0.062 ss_hot, 0.066 ff_cold | tt | schematic | met | bias bench |
| ref_spur | <= -35 dBc | -81.2 dBc (ff_cold); -92.2 ss_hot, -87.3 tt | ff_cold | schematic | met | spur bench, worst of vctrl 0.25, 0.35, 0.45 V, on its own vreg and band |
| static_phase_error_mismatch | <= 15 ps at 3 sigma | 5.06 ps (ff_cold); 4.43 ss_hot, 2.21 tt | ff_cold | schematic, 30 seeds | met | spur bench |
| supply_jitter | <= 4 ps pp | 1.32 ps tt; ss_hot met; the open-loop reading is withdrawn at this corner; 1.22 ps ff_cold | not named | schematic, open loop times 1/(1+G) of the loop the bench measures, from the difference of two runs with and without the ripple | met | supply bench |
| quadrature | <= 3 deg | 1.78 deg (ss_hot); 1.77 tt, 1.76 ff_cold; duty 49.6-51.5 % | ss_hot | schematic, 30 seeds, abs(mean) + 3 std of each spacing's signed error | met | quadrature bench |
| pump_mismatch (project row) | <= 10 % | 6.79 % (ss_hot, 0.45 V); 5.80 ff_cold (0.25 V), 4.35 tt | ss_hot | schematic | met | pump bench, at vctrl 0.25 and 0.45 V |
| static_phase_error | <= 15 ps | 4.23 ps (ss_hot); 2.13 tt, 0.85 ff_cold | ss_hot | schematic | met | loop bench |
| phase_margin | >= 55 deg | 58.0 deg (ff_cold); 58.5 tt, 58.9 ss_hot | ff_cold | model | met | model bench |
| loop_bandwidth | 6-15 MHz | 8.07-10.27 MHz ss_hot; 8.81-11.75 tt, 9.66-12.12 ff_cold | ss_hot | model | met (stretch 8-12 missed at ff_cold by 0.12 MHz) | model bench |
| random_jitter | <= 4 ps rms | 1.49 ps (ss_hot); 1.31 tt, 1.08 ff_cold; an estimate | ss_hot | model | met (stretch 3 ps met) | model bench; the heads' share as FM and the stages' through the impulse sensitivity |
| isf_charge_agreement | <= 10 % | 1.92 % (ss_hot); 1.49 tt, 1.25 ff_cold | ss_hot | schematic | met | model bench |
| vco_fom_claim | >= -153 dB | -151.0 dB used (ff_cold, its estimate); -153 used at tt and ss_hot (estimates -154.4 and -154.4) | ff_cold | model | met | model bench |
| gamma_dc_ratio (stretch, recorded) | none | 0.52 (ff_cold); 0.48 tt, 0.44 ss_hot | ff_cold | schematic | recorded (pending, ring_edge_symmetry) | model bench |
| power | <= 20 mW | 3.27 mW | tt | schematic | met | loop bench, N = 18 in-lock run |
| lock_typical, lock_corners | >= 1 | 1 at tt (81 ns), ss_hot (317 ns) and ff_cold (165 ns) | all | schematic | met | loop bench; ten in-lock cycles at N = 18 at each corner |
| model_agreement | <= 20 % | 14.7 % (ff_cold); 11.8 tt, 14.2 ss_hot | ff_cold | model against schematic | met | loop bench, 30 ps step |
| startup_ok (project row) | >= 1 | 1 at every corner | all | schematic | met | start-up bench; vreg 0.34 / 0.54 / 0.32 % from its final value at en_ring and period error 0.34 / 0.36 / 0.37 % at cycle 5 (tt / ss_hot / ff_cold, signoff sim on ba5c441) |
| logic_bench, logic_cal_fail | 0, >= 1 | 0, 1 | no corner | cocotb on Icarus around model/plant.py | met | logic bench |
| logic_reset | 0 | 0 | no corner | Icarus | met | reset test |
| flow_setup_slow / fast | >= 0 ns | 1.568 / 1.724 ns | no corner | routed logic | met | flow bench |
| flow_hold_slow / fast | >= 0 ns | 0.057 / 0.027 ns | no corner | routed logic | met | flow bench |
| flow_derate, flow_route | >= 5 %, 0 | 5 %, 0 | no corner | routed logic | met | flow bench |
| regulator_psrr_50mhz (stretch) | >= 47 dB | 38.58 dB tt, 38.71 ss_hot; ff_cold not measured (its operating point did not converge) | tt | schematic | missed, gates nothing | regulator bench |
| regulator_line (stretch) | >= 34 dB | 38.82 dB tt, 46.49 ss_hot; ff_cold not measured (its operating point did not converge) | tt | schematic | met at tt and ss_hot, gates nothing | regulator bench |

Faults: the clean-clone CI of f8ff97f reports all six caught, in 423 s: measure_swapped_edge and
measure_gamma (unit tests), bandsearch_sign (logic bench), sdc_units (flow), pump_mirror_half
(the model bench's loop-gain runs at tt, which print loop_bandwidth missed) and bank_bit_swap
(the bank bench's bank_step).

The crossings (`make crossings`, doc/crossings.md, schematic, runs on the trees named there)
close the corners with four more cases: slow devices at 0 C, fast devices at 100 C and
0.665 V, fast devices with R and C x1.2, and slow devices with R and C x0.8. Two misses are
mended. startup_ok was 0 at slow devices and 0 C, because vref still settled through the trim
mux when the sequencer's wait ended, and the mux's level-2 NMOS now has 64 fins (vref 0.49 %
from its final value at en_ring). pump_mismatch was 13.7 % with slow devices and R x0.8, where
the up switch's drop left the up source no headroom at 0.45 V, and the switches now have 64
fins (9.42 %, kept as the configuration's row pump_mismatch_ss_rc0v8). Two rows still miss:
vref_drift is 1.76 % with fast devices and R x1.2, where vref sits at 0.502 V and range_high
falls to 4.107 / 4.372 GHz (0 / 100 C), with two attempts recorded, and band_step misses there
as at the corners. The quadrature bench stopped at its own repeat check at slow devices and
0 C, and the loop bench was not run at any crossing. These stand in signoff/pending under
crossings.

The ring's impulse sensitivity, phase noise and FoM are estimates from simulated sensitivities
and .noise device noise: ngspice's devices are silent in transient, so no transient run here
gives random jitter.

The loop bench uses the two runs that the specification allows when a whole transistor settle
would take over 30 minutes a corner (measured at about 39 s of CPU a reference cycle on
transistors at tt, so about 42 minutes for the tt lock and its 50 held cycles alone): the
settling run with behavioural ring and dividers fitted at the corner, and ten reference cycles
of the whole IP on transistors at N = 18 (4.5 GHz, where the power is given), started in lock,
which show the right count and a correction of the right sign. The settling
run loads vctrl with the ring's control capacitance measured at the corner. After lock it steps
the reference 30 ps earlier and compares fb - ref with the model's linear response
(model/step.py) with the corner's measured Icp, Kvco, Td and C(vctrl): `step_error_pct` is the
largest gap between the two responses over the run after the step, in per cent of the step.

## Commands

- `make`: the main job. Runs the tuning and loop benches at tt (`CORNER=ss_hot` or `ff_cold`
  for another corner) and writes doc/plots/tuning.png and doc/plots/lock.png.
- `make test`: what CI runs (`.ci/run` installs the Python packages, then calls it): the unit
  tests of the measurement code and the model, then `signoff run signoff/fcpll.toml`, then it
  prints signoff/pending. It fails on SIGNOFF FAIL.

Longer or partial jobs:

| command | what it does |
|---|---|
| `make behavioural` | the loop closed on behavioural blocks, then with the pump, detector, bias and ladder swapped in for their transistors one at a time |
| `make window-ends` | the loop's settling run locked near each end of the vctrl window (0.45 V at ss_hot, 0.25 V at ff_cold; about 10-14 core-minutes an end) |
| `make crossings` | each block's shortest bench once at each crossing (slow devices at 0 C; fast devices at 100 C and 0.665 V; R and C x1.2 with fast devices, x0.8 with slow ones) by `signoff sim`, one run at a time, into build/crossings/, then doc/crossings.md from them; `CROSSING_BENCHES`, `CROSSINGS`, `QUADRATURE_CROSSINGS` and `LOOP_CROSSINGS` choose the runs |
| `make ripple` | 20 mV of VDD ripple swept from 0.1 to 100 MHz at tt, ss_hot and ff_cold (benches/ripple.tcl by hand, one corner after another, into build/ripple-runs/), then doc/ripple.md and doc/plots/ripple.png; `RIPPLE_CORNERS` chooses the corners |
| `make startup-crossings` | the start-up bench alone at the two device crossings, through `make crossings` |
| `make wireloads` | every bench at every corner with the wire load doubled to 0.3 fF against 0.15 fF; writes doc/wire_loads_table.md (`WL_NOMINAL=FILE WL_NOMINAL_RUN=TEXT` takes the 0.15 fF figures from a whole signoff run's spec/values.csv of the same design, and names that run) |
| `python3 -m measure.results VALUES.csv signoff/fcpll.toml RUN` | the datasheet's results table from a signoff run's spec/values.csv |
| `make mutations` | each deliberate test bug of tests/mutations/ applied to a copy of the tree; the model's unit tests must fail on every one |
| `make cases` | rewrites tests/cases/ from their generators |
| `FCPLL_CORNER=tt tclsh benches/headnoise.tcl` | the ring's heads alone under `.noise` at their running rail: each head's current noise at 10 kHz, 1 MHz and 10 MHz and each device's share |
| `FCPLL_CORNER=tt tclsh benches/isf.tcl` | the ring's impulse sensitivity alone |
| `FCPLL_CORNER=tt tclsh benches/pump.tcl` | detector, pump and window comparators (`icp` alone is signoff's pump bench) |
| `FCPLL_CORNER=tt tclsh benches/divider.tcl` | dividers and buffers |
| `tclsh flow/flow.tcl` | the controller through the stock ASAP7 flow of OpenROAD-flow-scripts ($FLOW_HOME); `$PYTHON_EXE flow/layout_png.py` then draws doc/plots/controller_layout.png |

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`); it is not part of
this repository. `signoff run signoff/fcpll.toml` runs every bench at every corner and holds each
figure to the specification's locked limits (signoff/fcpll.limits.toml, an exact copy of the
locked file). Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is on signoff/pending, the list of what is not met or not
built yet, which CI prints.

## Cost

Core-minutes per corner (ngspice CPU seconds summed, one thread a run), each bench run with
`signoff sim` on the branches of this round, one ngspice at a time on a loaded 8-core machine.
CPU figures on that machine vary by up to 20 % between runs of the same decks:

| bench | core-minutes per corner | what the time goes to |
|---|---|---|
| tuning | 4.9 / 4.4 (tt), 5.2 / 5.1 (ss_hot), 6.6 / 6.3 (ff_cold) at 0 / 100 C, 32.5 for the six (signoff sim on the ring with steered heads, 6495f59, a load of 7-8 on 8 cores) | 84-114 runs a temperature, each three periods and a bit from its start at about four Newton iterations of 414 transistors a time point: every band at 0.20 and 0.50 V (about two thirds), 0.25-0.45 V in the bands that hold 3.0-4.5 GHz (the band holding 4 GHz read from its settled runs), three settled runs, one trim run; a largest step of 6 / 4 / 3 ps (ss / tt / ff) set by vdd's 1 ps node (doc/failures/tuning-cost.md) |
| loop | 10.8 (tt, 4ed5da7; 14.3 on abf9406, the same decks at another time on the shared machine), 17.4 (ss_hot, 0d61a5e), 21.8 (ff_cold, 0d61a5e) by the bench's count (cpu_min_total); 11.9 / 19.0 / 23.4 by user + sys of /usr/bin/time; signoff sim, one ngspice at a time, a load of 9-11 on 8 cores (20.4 at tt and 23.7 at ff_cold before, on 6b09890's bench) | oscillator runs 2.1-4.5 and runs A and B (ten cycles at N = 18) 5.6 / 5.6 / 8.4, the whole IP at a 2.5 ps step at tt and ss_hot and 1.5 ps at ff_cold; the paced settling run 5.2 / 9.4 / 7.9 (windows 250 ps after each edge, 400 ps after a rising one at ss_hot; at ff_cold 3 ps to 120 ps after the edge, 5 ps after it) (doc/failures/loop-settle-cost.md, sixth round) |
| model | 7.9 (tt; 7.2 without a failed first try it now skips), 8.4 (ss_hot), 9.7 (ff_cold) (signoff sim on 6495f59, a load of 7-8 on 8 cores) | the three kicked transients 69-112 s each (160 steps a cycle at ff_cold), the pump run 73-97 s (three cycles, 6355 time points), df/dI 23-29 s, the node-noise deck 19-30 s, the band scan 16-29 s, the four gain runs 10-22 s each (doc/failures/model-cost.md) |
| quadrature | 9.07 (tt, 5ba3d0b), 9.06 (ff_cold, 50c4d09), cpu_core_min (signoff sim at a load of 8-11 on the 8 cores); ss_hot runs the CI's decks (no search run stalls there): 8.76 / 9.14 / 9.78 in the clean-clone CI of 831ee9b | the two chains of 30 seeds set by `alter` at their 1 ps cap, 209-250 s each (1.25 ps failed the bench's drift or return check at ff_cold); eight search runs of 2 ns, 56-69 s (at ff_cold each stops at 2 ps and runs again at 1.5 ps, 1 ps before); aim of 6 not met (doc/failures/quadrature-cost.md) |
| supply | 16.8 (ss_hot, signoff sim on 4c3511d, a load of about 9 on 8 cores), 16.9 (ff_cold, signoff sim on 65a5b14, a load of about 13); about 21 (tt: cpu_s 2077.2 of a check run with FCPLL_SUPPLY_CHECK=1 less its quiet run, 813 s, on bd942b3 with 3 ns of settling, a load of 11-12) | the band scan and the lock point on held copies, ten AC runs of the regulator's seeds and the pump run (about 170 s), a 3 ns run of the whole IP for its running load (36-46 s), the bank alone for 60 ns for its plates (94 s at ss_hot), then one 70 ns run of the whole IP with the ripple, started settled (10 ns of settling and three 50 MHz cycles, 706 s at ss_hot); the aim of 10 is missed (doc/failures/supply-cost.md) |
| ripple (make ripple, not in CI) | 12.8 (tt), 11.9 (ss_hot), 10.6 (ff_cold) (make ripple on f4b6053; tt again on the merged tree 6fba0dc: 12.0, the same figures) | the ten seeds' AC runs and their failed first tries 0.7-2.3, the band scan and the lock point's copies 1.3-2.0, the stepped ring copy with its twin about 3, divn and the AC at the lock point 0.4-1.3, the two 24 ns runs at 50 MHz about 4, the pump run 0.5-1 |
| regulator | 4.8 (tt, on 6ede758) | eleven ripple runs and a line run at a 7.5 ps largest step |
| spur | 13.20 (tt, db84bae), 9.68 (ss_hot), 10.25 (ff_cold, both on cfd3191), spur_cpu_min (signoff sim at a load of 10-18 on the 8 cores, where the unchanged loaded decks took 1.08-1.22 times the CI's CPU; 10.34 / 8.96 / 8.77 in the clean-clone CI of 831ee9b before the change) | the regulator's operating point and the band scan (at tt 52 s of it a failed first try of band 2's operating point), the ring gain now at 4 ps 22-27 s, three loaded decks at 3 ps 210-256 s, three 31-copy seed runs 295-404 s; aim of 5 not met (doc/failures/spur-cost.md) |
| startup | 3.17 (tt), 3.73 (ss_hot, both on cfd3191), 3.02 (ff_cold, 597e3ea), cpu_s (signoff sim at a load of 8-14 on the 8 cores; 4.03 / 4.18 / 4.65 in the clean-clone CI of 831ee9b before the change) | run A (the regulator's start with the ring off) now at a 10 ns largest step, 2 ns at ss_hot after 10 ns stops, 27-92 s; run B (from 1.1 ns before en_ring to 12 ns after it, at 1.5 ps) 131-163 s; aim of 3 met at ff_cold only on this loaded machine (doc/failures/startup-cost.md) |
| pump | about 1.1 | three pumps on their own bias blocks at 0.25, 0.35 and 0.45 V |
| bank | 0.17-0.29 | the chain's operating point and 32 AC runs of the bank |
| bias | under 0.1 | five operating points |
| flow | 6.1 (once) | detailed route 3.5 |
| logic, reset | 0.7 and 0.01 (once) | cocotb and the plant in Python |

The planted faults rerun their rows: sdc_units the flow (about 8.4 core-minutes),
bandsearch_sign the logic bench, pump_mirror_half the model bench's loop-gain runs alone at tt
(`tclsh benches/model.tcl -loop`, about 3 core-minutes, in place of the whole model bench at
three corners), bank_bit_swap the bank bench (about 0.8 for its three corners, in place of six
tuning runs), measure_swapped_edge and measure_gamma the unit tests. Summed from these runs, CI
asks about 300 core-minutes for its benches and about 14 for its faults: over the 200
core-minutes aimed at, so a 2-core machine would need about two and a half hours (pending,
loop_cost). The supply bench's honest loop and settled window cost about 10 core-minutes a
corner more than its old run.

The whole CI: the clean-clone CI of commit 8d15008 (`.ci/run` under /usr/bin/time, empty HOME,
8 cores, nothing else running on the machine for most of it) took 2394 s, about 40 minutes:
2017 s in its spec check and 343 s in its planted faults (all six caught). It used 15214 s of
CPU, about 254 core-minutes with pip, pytest and the flow, so it meets the 45-minute aim and
is over the aim of about 200 core-minutes (pending, loop_cost); a 2-core machine would need
about two hours and ten minutes. In that run the benches counted supply 13.8 / 14.0 / 16.0
core-minutes (tt / ss_hot / ff_cold), loop 19.9 / 17.4 / 18.2, quadrature 8.9 / 9.8 / 8.9,
spur 7.2 / 7.0 / 7.3, model 6.9 / 6.8 / 9.2, tuning 8.5 / 6.9 / 10.1 (both temperatures),
regulator 8.6 / 3.6 / 9.0 and start-up 2.9 / 2.8 / 2.2. Its supply bench stopped at ff_cold,
where the whole IP ran 2.2 % off the ring copies' lock point on the ring with larger heads, so
the bench now moves its lock point by the whole IP's own short run; the clean-clone CI of
6ef8f53, which runs that bench at all three corners, is given in signoff/pending (loop_cost).

## Layout of the repository

- blocks/: the 12 leaf cells, one subcircuit a file, and the top level blocks/fcpll.sp
- benches/: Tcl that writes the ngspice decks (benches/lib/) and runs them; signoff's benches
  are tuning, bank, regulator, bias, loop, spur, supply, quadrature, model, pump and startup
- measure/: Python that reads the waveforms and the bench runs (edges, period, phase error, TIE,
  lock, oscillator frequency, impulse sensitivity, quadrature, spur, supply, fits, plots)
- model/: the phase-domain model (loop gain, phase-step response, noise by source) and the
  controller's plant for the logic bench
- rtl/: the controller (SystemVerilog); flow/: its OpenROAD flow script and timing
- signoff/: the configuration, the locked limits, the pending list
- tests/: unit tests, the logic bench and reset test (tests/logic/), their cases (tests/cases/,
  with their generators) and the planted faults (tests/faults/) and the model's deliberate test bugs (tests/mutations/)
- doc/: the datasheet (doc/datasheet.md), the design notes (doc/design.md), the testbench notes (doc/benches.md), the crossings (doc/crossings.md), the design review (doc/design_review.rst), design failure notes (doc/failures/), plots
