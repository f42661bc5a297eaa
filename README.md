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
ideal capacitors sets the range.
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
row stands in signoff/pending with its reason. The figures come from `signoff sim
signoff/fcpll.toml BENCH --corner C` runs of this round on the tree that became commit b12f252,
each named in the run column; where a block changed after the run, the column says so. The
clean-clone CI of b12f252 is the check of record for every row.

| row | limit | figure (worst, others) | corner | source | status | run |
|---|---|---|---|---|---|---|
| range_low | <= 3.0 GHz | 2.18 GHz (ff_cold, 100 C); 1.49 tt | ff_cold | schematic | met | tuning bench (tt on this tree; ss_hot and ff_cold with the same ring and bank before the regulator fix) |
| range_high | >= 4.5 GHz | 4.74 GHz (ss_hot, 0 C); 5.03 tt | ss_hot | schematic | met | as above; the doubled buffers load the ring a little more and were not in these runs |
| band_overlap | >= 10 % | 23.7 % (ss_hot, 100 C); 40.4 tt | ss_hot | schematic | met | as above |
| band_step (project row) | <= 0.15 V | 0.230 V (ss_hot); 0.182 tt, 0.144 ff_cold | ss_hot | schematic | pending | as above |
| kvco_ratio (project row) | <= 1.5 | 1.08 (tt, 100 C); 1.06 tt on this tree | tt | schematic | met | as above |
| vref_drift (project row) | <= 1 % | 0.11 % (0.05 ss_hot, 0.08 ff_cold) | tt | schematic | met | bias bench |
| ref_spur | <= -35 dBc | -82.5 dBc (-88.1 tt, -93.3 ss_hot) | ff_cold | schematic | met | spur bench, worst of vctrl 0.25, 0.35, 0.45 V (filter before C1 went to 12 pF) |
| static_phase_error_mismatch | <= 15 ps at 3 sigma | 5.06 ps (2.21 tt, 4.42 ss_hot) | ff_cold | schematic, 30 seeds | met | spur bench (same filter note) |
| supply_jitter | <= 4 ps pp | 3.75 ps (1.97 tt, 3.15 ss_hot) | ff_cold | schematic, open loop times the model's worst 1/(1+G) | met | supply bench (same filter note; ss_hot after its staircase fix) |
| quadrature | <= 3 deg | 2.70 deg (1.90 tt, 1.39 ff_cold) | ss_hot | schematic, 30 seeds | met | quadrature bench with the buffers' vreg stages and shifter doubled, output stage 8+8 |
| static_phase_error | <= 15 ps | 3.62 ps (1.86 tt, 1.07 ff_cold) | ss_hot | schematic | met | loop bench, signoff sim on the loop-cost branch (6a44f5b) |
| phase_margin | >= 55 deg | 58.1 deg (59.3 tt, 58.6 ff_cold) | ss_hot | model | met | model bench, signoff sim on 4b92a4c; 58.1 at ss_hot on the merged tree of 285f103 |
| loop_bandwidth | 6-15 MHz | 7.12-10.33 MHz at ss_hot (8.80-10.87 tt, 9.07-11.71 ff_cold) | ss_hot | model | met (stretch 8-12 missed at ss_hot) | model bench, signoff sim on 4b92a4c; ss_hot on the merged tree of 285f103 |
| random_jitter | <= 4 ps rms | 4.82 ps (ss_hot, merged tree of 285f103); 3.61 tt, 3.23 ff_cold on the regulator branch; an estimate | ss_hot | model | pending | model bench, signoff sim |
| isf_charge_agreement | <= 10 % | 2.93 % (1.78 tt, 0.10 ss_hot) | ff_cold | schematic | met | model bench |
| vco_fom_claim | >= -153 dB | -147.9 dB used, the ring's own estimate (-149.7 tt, -150.8 ff_cold) | ss_hot | model | met | model bench |
| power | <= 20 mW | 3.26 mW | tt | schematic | met | loop bench, N = 18 in-lock run, signoff sim on 6a44f5b |
| lock_typical, lock_corners | >= 1 | 1 at tt (233 ns), ss_hot (357 ns) and ff_cold (181 ns) | all | schematic | met | loop bench, signoff sim on 6a44f5b |
| model_agreement | <= 20 % | 13.31 % ff_cold (10.65 tt, 12.21 ss_hot) | ff_cold | model against schematic | met | loop bench, 30 ps step, signoff sim on 6a44f5b |
| logic_bench, logic_cal_fail | 0, >= 1 | 0, 1 | no corner | cocotb on Icarus around model/plant.py | met | logic bench (tt curve measured by the tuning bench) |
| logic_reset | 0 | 0 | no corner | Icarus | met | reset test |
| flow_setup_slow / fast | >= 0 ns | 1.513 / 1.679 ns | no corner | routed logic | met | flow bench |
| flow_hold_slow / fast | >= 0 ns | 0.053 / 0.024 ns | no corner | routed logic | met | flow bench |
| flow_derate, flow_route | >= 5 %, 0 | 5 %, 0 | no corner | routed logic | met | flow bench |
| regulator_psrr_50mhz (stretch) | >= 47 dB | 37.3 dB (38.5 tt, 37.7 ss_hot), worst of ten seeds | ff_cold | schematic | missed, gates nothing | regulator bench |
| regulator_line | >= 34 dB | 37.2 dB (38.3 tt, 46.6 ss_hot) | ff_cold | schematic | met | regulator bench |

Faults: measure_swapped_edge and measure_gamma (unit tests), bandsearch_sign (logic bench: 64
failures with the patch, by hand), sdc_units (flow), pump_mirror_half (model bench at tt with the
patch: bandwidth 3.51 MHz, by hand) and bank_bit_swap (tuning bench at tt, bands 0-7, with the
patch: band_overlap -72.6 %, by hand).

The ring's impulse sensitivity, phase noise and FoM are estimates from simulated sensitivities
and .noise device noise: ngspice's devices are silent in transient, so no transient run here
gives random jitter.

The loop bench uses the two runs that the specification allows when a whole transistor settle
would take over 30 minutes a corner (measured at about 84 s of CPU a reference cycle on
transistors, so about 3.2 hours a corner): the settling run with behavioural ring and dividers
fitted at the corner, and ten reference cycles of the whole IP on transistors at N = 16 and 18,
started in lock, which show the right count and a correction of the right sign. The settling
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

Longer or partial jobs: `make behavioural` (the loop closed on behavioural blocks, then with the
pump, detector, bias and ladder swapped in for their transistors one at a time), `make cases`
(rewrites tests/cases/). The block benches benches/pump.tcl and benches/divider.tcl
characterise the detector, pump, dividers and buffers (`FCPLL_CORNER=tt tclsh
benches/pump.tcl`); `FCPLL_CORNER=tt tclsh benches/isf.tcl` runs the ring's impulse
sensitivity alone; `tclsh flow/flow.tcl` takes the controller through the stock ASAP7 flow of
OpenROAD-flow-scripts ($FLOW_HOME) and `$PYTHON_EXE flow/layout_png.py` draws
doc/plots/controller_layout.png from its result.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`); it is not part of
this repository. `signoff run signoff/fcpll.toml` runs every bench at every corner and holds each
figure to the specification's locked limits (signoff/fcpll.limits.toml, an exact copy of the
locked file). Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is on signoff/pending, the list of what is not met or not
built yet, which CI prints.

## Cost

Core-minutes per corner (ngspice CPU seconds summed, one thread a run), each bench run with
`signoff sim` on a loaded 8-core machine this round:

| bench | core-minutes per corner | what the time goes to |
|---|---|---|
| tuning | 2.9-5.7 per corner and temperature (two temperatures a corner) | one operating point a band; 0.20 and 0.50 V in all 32 bands, 0.25, 0.35 and 0.45 V in the bands that hold 3.0-4.5 GHz, one trim run; each run to just past its fourth rising edge at a 3-6 ps step |
| loop | 21.2 (tt), 26.8 (ss_hot), 30.3 (ff_cold, 2 ps fallback) | settling run 7.3 / 13.7 / 15.8, in-lock runs 7.5-9.5, oscillator runs about 5, failed operating points 1.6 (tt) |
| model | 5.9-8.3 | kicked transients 62-67 s each, the pump 84 s, band scan, gain runs at 2.5 ps (1.5 ps at ff_cold) |
| quadrature | 9.8-11.5 | 30 seeds at 4.0 and 4.5 GHz, 60 runs of 1.6 ns at a 1 ps step |
| supply | 8.1-9.6 | coarse run of three bands, curve run, one 30 ns open-loop ripple run |
| regulator | 3.1-5.5 | eleven ripple runs and a line run at a 7.5 ps largest step |
| spur | 7.0-7.3 | charge balance, spur and the 30-seed loop at three vctrl points |
| bias | under 0.1 | five operating points |
| flow | 6.1 (once) | detailed route 3.5 |
| logic, reset | 0.7 and 0.01 (once) | cocotb and the plant in Python |

The planted faults rerun their benches: sdc_units the flow (about 8.4 core-minutes),
bandsearch_sign the logic bench, pump_mirror_half the model bench (about 6-8.5 a corner),
bank_bit_swap the tuning bench (about 8.5 a corner at tt), measure_swapped_edge and measure_gamma the
unit tests. signoff runs each fault's benches one at a time, so the bank fault's six tuning
runs take about 25 minutes in a row. Summed from this round's signoff sim runs, CI asks about
280 core-minutes (about 220 for the benches, 55 for the faults): over the 45 minutes asked on
8 cores and about two and a half hours on 2 cores (pending, loop_cost).

The whole CI: the clean-clone CI of commit 4a2db0e took 3480 s (58 min) on 8 cores. The
clean-clone CI of commit b12f252 spent 2563 s (43 min) in its spec check alone, which ended
ERROR (15 of 29 rows passed; every whole-ring transient at ff_cold stopped, traced to the
buffers' doubled output stage, undone after it); its planted faults were still running at
50 minutes, the bank fault rerunning the whole tuning bench at every corner, and the CI run
timed out at 7200 s. A clean-clone CI of commit 23a4a98 was started at 11:48 UTC on Dec 23;
its result is not entered here.

## Layout of the repository

- blocks/: the 12 leaf cells, one subcircuit a file, and the top level blocks/fcpll.sp
- benches/: Tcl that writes the ngspice decks (benches/lib/) and runs them; signoff's benches
  are tuning, regulator, loop, spur, supply, quadrature and model
- measure/: Python that reads the waveforms and the bench runs (edges, period, phase error, TIE,
  lock, oscillator frequency, impulse sensitivity, quadrature, spur, supply, fits, plots)
- model/: the phase-domain model (loop gain, phase-step response, noise by source) and the
  controller's plant for the logic bench
- rtl/: the controller (SystemVerilog); flow/: its OpenROAD flow script and timing
- signoff/: the configuration, the locked limits, the pending list
- tests/: unit tests, the logic bench and reset test (tests/logic/), their cases (tests/cases/,
  with their generators) and the planted faults (tests/faults/)
- doc/: the design review (doc/design_review.rst), design failure notes (doc/failures/), plots
