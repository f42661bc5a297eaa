# fcpll testbenches

Each testbench is a Tcl script in benches/ that writes plain ngspice decks, runs them and hands
the waveforms to a measurement in measure/. Under signoff a bench gets the corner's models,
temperature and parameters in $SIGNOFF_HEADER and the listed cells in $SIGNOFF_NETLIST. When
you run one by hand (`FCPLL_CORNER=ss_hot tclsh benches/NAME.tcl`), benches/lib/common.tcl
writes the same lines from signoff/fcpll.limits.toml and blocks/, so a deck is the same text
either way. SIGNOFF_TEMP, SIGNOFF_VDD and the like override the corner's values, which is how
the crossings run. Supplies enter through 0.1 ohm and digital inputs through 50 ohm with 20 ps
edges, unless a bench says otherwise. The runs land in build/BENCH/CORNER by hand, or in
signoff's run folder.

## Bias (benches/bias.tcl)

The bias block and ladder run on VDD, with the pump's and the regulator's bias diodes on their
outputs and the trim at code 4 (the default). A DC sweep of temperature from 0 to 100 C at the
corner's process and supply gives vref at each step and its drift (vref_drift_pct).

## Regulator (benches/regulator.tcl)

The bias block, ladder and regulator run on VDD, loaded by the running ring and its band bank
(band 16, vctrl 0.35 V). Every run starts from the deck's operating point, and the ring starts
at once:

| run | what it does |
|---|---|
| ripple_s0 | VDD = vdd + 20 mV at 50 MHz; vreg's 50 MHz component over whole cycles |
| ripple_sK | the same with delvtrand on every regulator device, for each named seed K |
| line | VDD at 0.665 V, then stepped to 0.735 V; vreg averaged on each level |

For development, FCPLL_REG_LOAD=res replaces the ring and bank by 70 ohm (times rfac).

## Detector and pump (benches/pump.tcl)

The bench characterises the detector and the pump with the loop filter, and the window
comparators on vctrl. ref and fb come from sources through 50 ohm with 20 ps edges, 0 to VDD.
`tclsh benches/pump.tcl` runs all four decks and `tclsh benches/pump.tcl icp` runs deck 1 alone,
which is signoff's pump bench (row pump_mismatch).

| deck | what it does |
|---|---|
| 1 (icp) | three detector and pump pairs with vctrl held at 0.25, 0.35 and 0.45 V (the window's ends and middle); two cycles with ref leading fb by 1.5 ns (up), then two with fb leading (dn); Icp is the mean current into vctrl over the middle of each pulse |
| 2 (loop) | detector, pump and filter with the ring and its bank running on vctrl, vctrl free from 0.35 V; six cycles at zero phase offset (reset pulse, up and dn delays and skews, net charge per cycle, dump tracking, power), then two cycles each with fb lagging by 20 and 100 ps and leading by 20 and 100 ps (inwin read 3 ns after each comparison); its pump has 10 uA into ibias |
| 3 (preset) | the pump alone with its switches idle; preset pulls the filter (with the ring) and a lumped 10 pF from 0.20 V to vpre = 0.35 V; the preset gate's leakage with vctrl at 0.25 and 0.45 V; en low with both switches on |
| 4 (vwin) | the window comparators with vctrl swept from 0.15 to 0.55 V (DC): trip points against vlo = 0.25 V and vhi = 0.45 V, and their supply current |

In deck 1 each pump takes its bias from its own bias block and ladder, the resistor-defined
reference of the top level (ibias_cp as Vref/Rcp, the ladder's current on iref), at the trim
code whose vref lies nearest 0.55 V. The run starts from that deck's operating point with the
detectors stood in for, since fcpll::pfd_cleared gives their own nodes. Deck 1 prints
icp_mismatch_ends_max_pct, the larger up/down mismatch of the window's two ends, and
icp_mismatch_ends_worst_v, the end where it comes (row pump_mismatch).

## Dividers and output buffer (benches/divider.tcl)

The bench characterises div2, divn and the output buffer. vreg is held at 0.55 V (the regulated
ring supply) and VDD at the corner's value.

| deck | what it does |
|---|---|
| 1 | four chains of div2 and divn (m = 0 to 3, N = 12, 14, 16, 18) at 5.5 and 3.0 GHz, driven from one ring-like source (0 to vreg, trapezoid edges of 0.3 T, through 100 ohm a chain); rstb rises after the counters have flushed; each output is loaded by a 4 + 4 fin VDD inverter (the detector's fb input) and wire. It prints the ratio, the ring and divn clock cycles from rstb to the first output edge, clock to out, the output's rise time and the chain's power |
| 2 | div2 alone at 4 to 10 GHz: the highest input frequency divided exactly by 2 |
| 3 | the output buffer at 4.5 GHz into the clock driver's input (a 16 + 16 fin inverter on VDD): delays, duty cycle and power, with two static copies (input at vreg, input at 0) for the level restorer's VDD current at rest |

## Behavioural loop (benches/loop_behavioural.tcl)

The loop is closed on behavioural blocks, then with the blocks you name on the command line
swapped for their transistors (`tclsh benches/loop_behavioural.tcl pfd cp`). It prints the
lock figures of measure/loop.py under the prefix behavioural_. `make behavioural` runs it with
the pump, detector, bias block and ladder swapped in one at a time.

## Controller flow (flow/flow.tcl)

`tclsh flow/flow.tcl [--sdc FILE]` runs OpenROAD-flow-scripts from $FLOW_HOME as shipped
(synthesis, floorplan, place, CTS, route, finish) on rtl/ with flow/fcpll_ctrl.sdc. Everything
it writes goes to $SIGNOFF_DIR, or build/flow by hand. flow/sta.tcl (`openroad -exit`, with
FCPLL_FLOW_RESULTS set to the flow's results folder) then times the routed block at the slow
and fast Liberty corners with a 5 % derate and the extracted wires, and the flow prints
setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, derate_pct
and route_violations. It fails when a stage fails or a figure is not read.

`$PYTHON_EXE flow/layout_png.py [GDS] [PNG]` draws doc/plots/controller_layout.png from the
flow's GDS (by default build/flow/work/results/asap7/fcpll_ctrl/base/6_final.gds). Only the
metals and the cells' boundary layer are drawn, upper metals on top.

## Tuning (benches/tuning.tcl)

The deck is the chain the product runs: the bias block, ladder and regulator make vreg; the
ring and its bank run on it; the loop filter sits on vctrl, driven from a source through
100 ohm; and an output buffer on each of the eight ring nodes drives the clock driver's input
(an inverter of 16 + 16 fins). The buffers' latches keep that chain from a DC operating point,
so each band starts from the operating point of the chain with the buffers stood in for by
resistors, then runs a transient from `uic` with those nodes set, vctrl and the filter at the
run's level, and the ring's nodes in the pattern its enable clamp leaves.

Every band runs at vctrl 0.20 and 0.50 V, and the bands that hold some of 3.0-4.5 GHz also at
0.25, 0.35 and 0.45 V. The band holding 4 GHz runs once more one trim code up, for the ring's
supply gain. Each run ends 0.15 period past its fourth rising edge, and its frequency is its
third period's. Because the third period lies inside the ring's start drift, the band holding
4 GHz is also run settled at its three window points (four start periods, four periods of drift
check, eight measured), and its 0.25 and 0.45 V points are read from those runs. Where the chord
gains from third periods stray more than 2 % from the settled ones, every band of the window is
run settled and kvco_ratio_max comes from those. The bench prints fmin_ghz, fmax_ghz,
band_overlap_pct, band_step_max_v, kvco_ratio_max, kvco_reading_error_pct, kvco_ghz_per_v,
kvreg_ghz_per_v and cpu_core_min, and writes tuning.csv (band, vctrl, f_ghz). For development,
FCPLL_TEMP sets the temperature and FCPLL_TUNING_CODES="0 1 31" runs a subset of the bands.

## Band bank (benches/bank.tcl)

The operating point of the product's chain (vreg from the bias block, ladder and regulator, the
ring enabled with vctrl 0.35 V on the filter, the bank on its eight nodes) gives vreg and the
centre of each ring node's swing. Then the bank alone sits on that vreg with each node driven
at its level and a 1 V AC drive in the ring's own phase (45 degrees a node), at 4 GHz, once for
each of the 32 codes, with the bits from 0 to VDD sources. It prints c0_ff, c_unit_ff,
step_ratio_min, step_ratio_max and cpu_core_min, and writes bank.csv (code, c_ff).

## Loop (benches/loop.tcl)

A whole transistor settle costs more than 30 minutes a corner, so two runs serve, as the
specification allows, and each figure names its run:

| run | what it does |
|---|---|
| osc_* | the corner's oscillator on transistors (the whole IP, vctrl forced): the band that holds 4 GHz (N = 16) and 4.5 GHz (N = 18) at vpre, and f(vctrl) of each, fitted |
| settle_* | the detector, pump, filter, bias block and ladder on transistors, the ring and dividers behavioural (a phase integrator with the fitted f(vctrl)), from the preset band with vctrl preset to vpre through the pump's switch and 1 ns of phase error; its time step is paced by breakpoints about the edges that a behavioural run of the same loop predicts |
| n18_* | ten reference cycles at N = 18 of the whole transistor IP started in lock, which show the right count and a correction of the right sign |

locked is 1 when the settling run locks and the transistor run shows the right count and sign.
static_phase_error_ps comes from the settling run and power_mw from the N = 18 run. The settling
run loads vctrl with the ring's control capacitance from an AC run at the corner, band and lock
point. Once locked, the reference steps 30 ps earlier, and fb - ref after it is held against the
linear model's response (model/step.py) with the corner's Icp (from an operating point of the
pump at the lock point), Kvco (the curve's slope there), the filter at rfac and cfac, and the
loop delay read from vctrl's jump. step_error_pct is the largest gap between the two responses,
in per cent of the step. The bench also projects the cost of a whole transistor settle from the
N = 18 run's time a reference cycle (whole_settle_projected_min).

## Reference spur (benches/spur.tcl)

The pump runs on its real load, the loop filter and the ring with its bank running on vreg, at
vctrl 0.25, 0.35 and 0.45 V, one deck a point. The fb offset of zero net charge per cycle is
found between two cycles at -3 and +3 ps. The spur is one sideband of narrow-band FM,
20 log10(Kvco V(fref) / (2 fref)), where V(fref) is the ripple that the balanced current leaves
on the filter and the ring. Four lone pulses (+-20 and +-100 ps) give the charge per error, the
charge per net pulse width and how far dump strays from vctrl. For mismatch, 30 named seeds of
delvtrand on every detector and pump device run at each point, each as a copy in one held run
of three short cycles, and each seed's balance is taken against seed 0 of the same run.

## Supply (benches/supply.tcl)

The bench finds its band and lock point on ring copies, runs the regulator's worst mismatch
seed (from an AC run of each of the regulator bench's seeds), and measures its own loop at the
lock point: Icp and the detector's delay from a pump run, C(vctrl) from an AC run, the filter at
the corner's rfac and cfac, and Kvco from the ring's curve. It then runs the whole IP open loop
twice from the same start, with and without 20 mV of 50 MHz ripple on VDD, and reads every edge
as the rippled run's time less the quiet run's, so the start's tail cancels. The tone is fitted
over three 50 MHz cycles of the difference after a drift check, and jitter_pp_ps is the
outputs' TIE through 1/(1+G) plus the divider's through H.

## Ripple (benches/ripple.tcl)

The bench sweeps 20 mV of VDD ripple from 0.1 to 100 MHz at one corner, and `make ripple` runs
it at the three corners and writes doc/ripple.md. It finds the band, the regulator's worst seed
and the lock point as the supply bench does, then runs the worst seed's regulator at the lock
point in AC from VDD to vreg over the whole sweep. One ring copy with its buffers, the clock
driver's inputs and div2 runs on a forced vreg in segments (vreg +10, -10, +10 mV for 4 ns each,
then VDD +20, -20, +20 mV for 2 ns each, so that a linear drift cancels), beside a twin copy whose
VDD does not step. They give the ring's gain from vreg, its small direct gain from VDD (read
against the twin, which settles alike) and the buffers' and div2's delay per volt of each
supply. The ring's gain from vreg is read in three parts of each vreg step and fitted with its
settling; divn alone, clocked at 2 GHz from
a 0..vreg source, gives its own in 4.5 ns segments. The pump run and C(vctrl) give the loop,
and measure/ripple.py combines them through the model's 1/(1+G) and H. Two check points run in
the same bench: at 50 MHz, the supply bench's method (two open-loop runs with and without the
ripple, their edge difference fitted with the tone over one cycle) on the regulator, ring, bank,
buffers and div2; at 2 MHz, the regulator alone on the ring's measured running load, whose vreg
tone is held against the AC run's. A gap beyond 25 % fails the run.

## Quadrature (benches/quadrature.tcl)

The deck holds the ring's side of the IP as blocks/fcpll.sp wires it: the ring, its bank, the
four output buffers into the clock driver's input, the four dummy buffers and the divider tap,
with vctrl on the loop filter held by a 1 Mohm source. vreg is the regulator's output at the
default trim for the ring's measured load, from a DC sweep of the bias block, ladder and
regulator, and the measuring run checks it within 2 mV. Band and vctrl are found for 4.0 and
4.5 GHz. Then one deck a frequency: the ring starts without mismatch and settles, and at each
stop `alter` gives every device of the ring, bank, buffers and tap its delvtrand for the next
named seed. The run goes on through the seed's own settling, set by the buffers' Rb Cc, and the
last three whole cycles of each segment are measured after a drift check. After the last seed
the nominal segment runs once more and must read the first one again. FCPLL_QUAD_SEEDS=n runs
the first n seeds (development only).

## Model (benches/model.tcl)

The bench measures the model's parameters at the corner from block runs (band scan, ring gain,
control capacitance, pump, the ring's impulse sensitivity, the heads' noise and df/dI, the
regulator's and pump's noise), then runs the phase-domain model. `tclsh benches/model.tcl -loop`
runs the loop-gain runs alone and judges phase margin and bandwidth against the limits file.
model_cpu_min is ngspice's CPU time summed over every run.

## Start-up (benches/startup.tcl)

The whole transistor IP starts from its disabled operating point through the controller's
sequence: en_reg, then en_ring with vctrl preset after BIAS_CYCLES reference cycles, the
dividers held for their reset cycles, and en_loop after RING_CYCLES (the waits are read from
rtl/seq.sv). Run A covers the regulator's microseconds with the ring disabled at a large step.
Run B starts 2 ns before en_ring and covers the ring's first nanoseconds at the whole-IP
benches' fine step. Run B stops a short window after en_ring, so en_loop lies beyond it.
