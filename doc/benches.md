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

measure/tuning.py reads w_<vctrl>_<band>.txt (time, v(p0)-v(n0), v(vreg)), each saved from the
start of its run, and w_trim_<band>.txt, the same band at vctrl 0.35 V one trim code up, for the
supply gain. A run's frequency is that of the third period of p0 - n0 counted from the start,
between its third and fourth rising zero crossings. The first crossing is the edge the enable
clamp leaves pending, the first period carries the start and the second is still up to 0.5 %
short. Counted from the start, every run measures the same period, where a window that opens
at a fixed time took the second period in some runs and the third in others (a step of a few
tenths of a percent between neighbouring points of a curve).

The third period still lies inside the ring's start drift (up to about 1 % over its first four
cycles), so the settled runs w_settled_<vctrl>_<band>.txt run longer. A settled run is measured
over its last twelve periods, after at least four start periods. The mean of the first four of
the twelve is the drift check, which must lie within 0.2 % of the mean of the eight that
follow, and the frequency is that of those eight. A settled run is its band's short run at that
level made longer (the same deck and time steps), so where a band has no w_<vctrl>_<band>.txt
its settled run gives that point's third period too.

| figure | meaning |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency over all bands at 0.20 and 0.50 V |
| band_overlap_pct | least overlap of adjacent bands, in per cent of the narrower band's span |
| band_step_max_v | worst shift of the locked vctrl from one band to the next: the gap between the centres of two adjacent bands over their mean gain |
| kvco_ratio_max | worst ratio of the largest to the smallest chord gain over 0.25, 0.35 and 0.45 V, over every band that holds some of 3.0-4.5 GHz; from settled runs where every such band has them, else from third periods (which fails where kvco_reading_error_pct exceeds 2 %) |
| kvco_reading_error_pct | at the band holding 4 GHz, the larger difference of its two chord gains read from third periods against settled runs, in per cent of the settled |
| kvco_ghz_per_v | at the band holding 4 GHz at 0.35 V, the settled chord gain over 0.25-0.45 V |
| kvreg_ghz_per_v | at the same band and vctrl, df/dvreg between the default trim code and the next |

| command | what it prints |
|---|---|
| `python3 measure/tuning.py RUN_DIR` | the figures, and writes RUN_DIR/tuning.csv |
| `python3 measure/tuning.py RUN_DIR --bands` | the bands that hold some of 3.0-4.5 GHz (one line) |
| `python3 measure/tuning.py RUN_DIR --lock` | the band holding 4 GHz at vctrl 0.35 V |
| `python3 measure/tuning.py RUN_DIR --reading-error` | the third periods' chord-gain error (per cent) |
| `python3 measure/tuning.py --settled FILE` | a settled run's frequency (GHz) and drift; it fails on a run still drifting |

## Band bank (benches/bank.tcl)

The operating point of the product's chain (vreg from the bias block, ladder and regulator, the
ring enabled with vctrl 0.35 V on the filter, the bank on its eight nodes) gives vreg and the
centre of each ring node's swing. Then the bank alone sits on that vreg with each node driven
at its level and a 1 V AC drive in the ring's own phase (45 degrees a node), at 4 GHz, once for
each of the 32 codes, with the bits from 0 to VDD sources. It prints c0_ff, c_unit_ff,
step_ratio_min, step_ratio_max and cpu_core_min, and writes bank.csv (code, c_ff).

`python3 measure/bank.py RUN_DIR` reads ac_<code>.txt for the 32 codes: the frequency, then the
real and imaginary parts of the current of each node's source (p0 p1 p2 p3 n0 n1 n2 n3). A
node's admittance is -i / v and its capacitance Im(Y) / (2 pi f). A code's figure is the mean
over the eight nodes, which must agree within 1 %.

| figure | meaning |
|---|---|
| c0_ff | the bank's capacitance at code 0 |
| c_unit_ff | the mean step, (C(31) - C(0)) / 31 |
| step_ratio_min | the smallest step from one code to the next over the mean step (negative where a code adds less than the one before, a bit out of order) |
| step_ratio_max | the largest step over the mean step |

## Loop (benches/loop.tcl)

A whole transistor settle costs more than 30 minutes a corner, so two runs serve, as the
specification allows, and each figure names its run:

| run | what it does |
|---|---|
| osc_* | the corner's oscillator on transistors (the whole IP, vctrl forced): the band that holds 4 GHz (N = 16) and 4.5 GHz (N = 18) at vpre, and f(vctrl) of each, fitted |
| settle_* | the detector, pump, filter, bias block and ladder on transistors, the ring and dividers behavioural (a phase integrator with the fitted f(vctrl)), from the preset band with vctrl preset to vpre through the pump's switch and 1 ns of phase error; its time step is paced by breakpoints about the edges that a behavioural run of the same loop predicts (a 5 ps grid from 40 ps before each edge to 250 ps after it, 400 ps after a rising edge at ss_hot; at ff_cold 3 ps to 120 ps after the edge and 5 ps after it); the phase step comes 58 cycles after the predicted lock and the run ends 24 cycles after it |
| n18_* | ten reference cycles at N = 18 of the whole transistor IP started in lock, which show the right count and a correction of the right sign |

The whole-IP runs (osc_* and n18_*) take a largest step of 2.5 ps at tt and ss_hot and 1.5 ps
at ff_cold (whole_tmax_ps); a run that stops is made again at 1.5 ps (an oscillator run then at
1 ps), and its failed log is kept and counted in the CPU figures.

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
of three short cycles, and each seed's balance is taken against seed 0 of the same run. The
seed runs and loaded decks step at most 3 ps (4 ps stops at the first reference edge), the
ring-gain run 4 ps (doc/failures/spur-cost.md).

## Supply (benches/supply.tcl)

The bench finds its band and lock point on ring copies, runs the regulator's worst mismatch
seed (from an AC run of each of the regulator bench's seeds), and measures its own loop at the
lock point: Icp and the detector's delay from a pump run, C(vctrl) from an AC run, the filter at
the corner's rfac and cfac, and Kvco from the ring's curve. It then runs the whole IP open loop
once, with 20 mV of 50 MHz ripple on VDD, from a start with its slow nodes at their running
values: the regulator at the load current that a 3 ns run of the whole IP draws, the bank's
plates where a 60 ns run of the bank alone on the ring's waveform leaves them, and every node
behind a long time constant held at that start for the first nanosecond. Each edge sequence is
read against its own ideal clock (a quadratic fitted with the tone); the tone is fitted over
three 50 MHz cycles from 10 ns after a drift check on its amplitude cycle by cycle, and
jitter_pp_ps is the outputs' TIE through 1/(1+G) plus the divider's through H. The ring copies
hold the fixed head's filtered gate and the bypass's enables for their first 0.5 ns, so that
they run where the settled whole IP runs. `FCPLL_SUPPLY_CHECK=1` (development) runs the same
deck once more without the ripple and prints the difference of the two runs beside the row
(two_run_*, single_less_two_run_ps).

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
the nominal segment runs once more and must read the first one again. The chain steps at most
1 ps; the search runs take 2 ps, and 1.5 ps (then 1 ps) where 2 ps stalls
(doc/failures/quadrature-cost.md).
FCPLL_QUAD_SEEDS=n runs the first n seeds (development only).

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
rtl/seq.sv). Run A covers the regulator's microseconds with the ring disabled, by gear at a
largest step of 10 ns, or 2 ns and then 1 ns where that stops (at ss_hot it takes 2 ns). Run B
starts 1.1 ns before en_ring and covers the ring's first 12 ns at the whole-IP benches' 1.5 ps
step. Run B stops a short window after en_ring, so en_loop lies beyond it
(doc/failures/startup-cost.md).

## Logic bench and reset test (tests/logic)

`python3 tests/logic/run.py bench` builds the controller (rtl/) under Icarus and runs the
cocotb logic bench, fcpll_ctrl closed around the phase-domain plant (model/plant.py).
`python3 tests/logic/run.py reset` runs the reset test, which holds every input at a defined
level and prints unknown_outputs, the count of outputs not known after reset. Both print their
results as name = number and fail when the simulation wrote none.

## Wire loads (make wireloads)

`make wireloads` runs every bench at every corner with the wire load at the corner's 0.15 fF
and doubled to 0.3 fF, and keeps each run's spec/values.csv under build/wireloads (each
NAME.nominal.csv and NAME.doubled.csv, a bench's or a whole signoff run's).
`python3 -m measure.wireloads build/wireloads signoff/fcpll.toml RUN` reads them with the rows'
limits from the configuration and prints the wire-load table in markdown. RUN names the runs in
the table's last column (for example "signoff sim on abc1234"). A row present in one run and
not the other is printed as missing, never dropped.

## Bench library (benches/lib)

The benches share a few Tcl files. common.tcl reads the corner (by hand, FCPLL_CORNER, default
tt), writes the deck header and runs ngspice. It reads every log, because ngspice on ASAP7 can
abort and still exit 0. An error, an abort, a time step too small or a log without data stops
the bench with a non-zero exit.

### Whole-IP deck (topdeck.tcl)

fcpll::top_deck writes a deck of the whole transistor IP (blocks/fcpll.sp). The supplies enter
through 0.1 ohm, the reference through 50 ohm with 20 ps edges, and the controls from 0 to VDD
sources through 50 ohm. Each output is loaded by the clock driver's input (an inverter of
16 + 16 fins on VDD). Its options are a dict:

| option | meaning |
|---|---|
| band | 5-bit band code (0 to 31) |
| n | division ratio 12, 14, 16 or 18 |
| vforce | list of vctrl levels: vctrl is driven through 10 ohm in a staircase, one level every `dwell` seconds (the pump's output is overdriven, to measure f(vctrl)) |
| dwell | seconds a level, or a list of one a level |
| vic | vctrl's start value (closed loop) |
| vreg | the regulated supply's start value (the 1 nF regulator capacitor starts charged) |
| tref1 | first reference edge (absent: ref held low) |
| rstb_t | divider reset released at this time (absent: held in reset) |
| preset_t | preset held high until this time (absent: preset low) |
| tstop, tstep | the transient's stop time and step |
| out, save | the wrdata file and the vectors written |
| ic | more .ic entries, a list of "node=value" |
| trim | regulator reference trim code (default 4, 3'b100) |
| tmax | the largest time step (default 1.5 ps: at 2 ps the time step stalled at ff_cold) |
| reltol | the relative tolerance (default 1e-4) |
| klu | 1 for the KLU sparse solver (default 0, ngspice's own); it gave the same time points and waveforms to nine digits on an oscillator deck at tt, in less time |
| stop_fb | stop at the first time point after this time where fb is above VDD/2, so the data end just past that fb edge (absent: run to tstop) |

The whole IP has no DC operating point, so fcpll::dc_start gives the run its start. It solves
the operating point of everything but the dividers, the output buffers and the detector, with
resistors holding their outputs where the cleared detector and the stopped dividers hold them,
the ring enabled and vctrl held. The enabled ring sits at its metastable point and draws about
its running current from the regulator. Where that point does not converge (the re-cut ring at
ff_cold with all five bank bits on), it is solved again from the neighbouring band's point as a
.nodeset, and then with the ring disabled, so that the regulator starts unloaded and takes up
the ring's current in the first nanoseconds. The detector's nodes come from a short transient
of the detector alone, which settles it in its cleared state (both flip-flops reset, en high,
no edge). The ring's eight nodes are set in the pattern its enable clamp leaves, with one edge
pending at stage 0.

fcpll::trim_for gives the trim code whose vref lies nearest a target, from one operating point
of the bias block and ladder a code. It makes the choice that the controller's trim
calibration, not built yet, is planned to make at a corner where the default code leaves the
regulator short of headroom.

### Mismatch copies (mismatch.tcl)

fcpll::mismatch_write srcs seed out {inst cell ...} writes, for a named seed, one copy of each
listed cell named cell__inst, with delvtrand on every device. srcs are the netlist files that
hold the subcircuits (blocks/*.sp or $SIGNOFF_NETLIST). It returns a dict from instance to copy
name, and the deck instantiates the copies under those names. Each device (an N line with
nfin=) gets delvtrand = sigvt / sqrt(nfin) times a Gaussian draw, with sigvt 10 mV for one
fin. The same seed gives the same draws on every machine, and seed 0 writes the copies with no
delvtrand (the nominal run).

fcpll::mismatch_alters srcs seed {inst cell ...} gives the same draws as lines of
`alter @n.<inst>...<device>[delvtrand]=<value>`, for a deck that changes its mismatch while it
runs. Seed 0 sets every delvtrand back to 0.

### Ring impulse sensitivity (isf.tcl)

fcpll::isf_run measures the ring's impulse sensitivity and phase-noise estimate at the corner.
It finds vreg from the regulator's operating point under the ring and bank at band 16 (both
enabled at their metastable point, so they draw about their running current), chooses the
band, makes an unkicked reference run, reads node noise and capacitance at bias points across
that run's last cycle, and makes two kicked runs. It returns the figures as a dict, and any
failed run or missing figure is an error. Its options are name and value pairs:

| option | meaning (default) |
|---|---|
| -band | band code (the band nearest -target at -vctrl, measured here) |
| -vctrl | control voltage held through the loop filter (0.35) |
| -kicks | charge kicks a run (20) |
| -spacing | cycles between kicks (6) |
| -charges | the two kick charges as fractions of q_max ({0.005 0.01}) |
| -points | bias points across a cycle for .noise (8) |
| -steps | time steps a cycle at most (200) |
| -target | frequency the band is chosen for (4e9) |
| -ops | operating points already found at -vctrl in the run folder by fcpll::isf_op, a dict from band to nodes (the caller's, band 16's giving vreg), so that they are not found again |

The ring copies sit in the deck as in the IP, with their bank and loads: the eight output
buffers, the clock driver's inputs and the divider tap, or for the noise deck the tap and the
buffers' pre-drivers alone (the coupling capacitor, bias resistor, first two inverters and
their wire loads). vctrl is held through 100 kohm into the loop filter, or by a noiseless source
in the noise deck, whose filter noise the model counts. vreg is the regulator's own output, or
a value forced through 0.1 ohm.

The band is found from two bands (8 and 24), with the period taken as linear in the code,
since the bank adds equal units. Then the code nearest the target and its neighbours towards
the target run until the target lies between two measured bands (four runs at most). Each
band's frequency is read from 0.7 ns to 1.8 ns of one deck with one ring copy a band.

The kicks are trapezoids of 1 ps edges and a 2 ps top (charge = current x 3 ps) on p0, each
centred at its kick time. After the control hold ends at 0.5 ns the run waits four cycles,
then kicks once every `spacing` cycles, each kick a further 1/kicks of a cycle along.

The noise deck holds the eight ring nodes by sources at each bias point's voltages, with the
rest of the ring, its bank, the divider tap and the buffers' pre-drivers at their operating
point there, and the top rail held for AC (1 F, its DC left free). The short-circuit noise
current of p0 is read through a current-controlled source, and the node capacitance is the
imaginary part of p0's admittance at 100 MHz. Its operating point is found with a shunt of
1e-9 S on every node, and where Newton meets a singular matrix there (the ring's internal
device nodes), with 1e-8 S, then 1e-10 S. 1e-8 S comes second because on the ring with
P 580 / N 400 main pairs at ss_hot 1e-9 and 1e-10 S both failed (43 and 63 s of CPU) where
1e-8 S found every point (17 s; 77a638d). Skipping gmin stepping, as fcpll::isf_op does, saved
about 29 s of wall time at tt, but at ss_hot source stepping then failed after 59 s of CPU
where dynamic gmin stepping finds every point, so it is not used here. A failed try's log is
kept as noise_try<k>.log.

### Model bench decks (model.tcl)

Every run of the model bench is sequential, and its CPU time goes to <name>.cpu. A deck whose
operating point may meet a singular matrix is made with each shunt in turn, each far below the
circuit's own conductances, and a failed try's deck and log are kept (its cost counted). A log
still not clean stops the bench.

| deck | what it holds |
|---|---|
| pump | detector and pump from the bias block at each vctrl level, vctrl held (the ring's control devices on it, the ring disabled; its bank does not touch vctrl and is left out), ref through 50 ohm and fb through 1 kohm with 20 ps edges; one reference cycle at each fb offset (fb late > 0), each read from 0.5 ns before its ref edge for one period |
| cring | an AC run at 100 MHz of the ring and its bank at each level, the ring enabled at its operating point and vreg at the regulator's measured value |
| kvreg | ring, bank and the eight buffers with their loads, vreg forced through 0.1 ohm in two steps of -10 and +10 mV around its value, vctrl held; started like the tuning bench, from an operating point with the buffers stood in for, then a transient from `uic` |
| noise_pump | bias block and pump with both sources on (as in the detector's reset overlap), its output into vctrl held through a noiseless 1 kohm, so the noise voltage across it is the pump's noise current times 1 kohm |
| noise_r1 | the loop filter with the ring's measured control capacitance on vctrl and the pump's output open, so the noise at vctrl is R1's |
| noise_reg | bias block, ladder and regulator loaded by the enabled ring and its bank; the noise at vreg |
| noise_pfd | the detector's two ref input inverters from its netlist, the first biased at its trip point by a DC sweep; the noise at its output, 10 kHz to 100 GHz |
| kvco | bias block, ladder (trim 3'b100) and regulator, the ring with its bank, the eight output buffers with the clock driver's inputs and the divider tap, vctrl in a staircase from a source; started from the operating point of the regulator and the ring at the band (or another band's where it has none), the ring's nodes in its start pattern; writes v(p0)-v(n0) and v(vreg) |

The pump run starts from the deck's operating point with each detector stood in for (its
outputs held where a cleared detector holds them, since its latches have no unique point),
and with the detector's own nodes from a run of it alone settling in its cleared state.

### Ring heads (headnoise.tcl)

The head-noise deck copies the ring's current sources (ringbias) from the netlist as
ringbias_heads, in which every device whose drain is the top rail gets its own drain port.
vreg, enr (high, on vreg), vctrl and vtop are held by sources, and each head's drain reaches
vtop through its own ammeter. An AC run from vctrl tells the control head (the largest gain)
from the fixed one. Then .noise gives the whole vtop current with every device's share, and
each head's current alone. The operating point is tried with shunts of 1e-12, 1e-10 and then
1e-9 S, each far below the heads' milliamperes, and a failed try's log is kept.
`python3 -m measure.headnoise DIR --heads NAME0,NAME1,..` then reads head_devices.raw (ngspice's
ASCII raw of the whole vtop current's noise, 1 ohm transresistance, with every device's
contribution), head_<k>.txt (each head's own current noise) and head_gm.txt (each head's
current per volt of vctrl at 1 MHz), and writes head_noise.txt (frequency and the whole vtop
current's noise, A^2/Hz).

The ring's gain from its top rail (df/dI) comes from the running ring at the band, with its
bank and the loads of the impulse sensitivity run, vreg forced and vctrl on a source. A
current of +step, -step and +step in turn (20 ps ramps) enters vtop, and the frequency of each
level is read after it settles. The two +step readings are averaged, so that the ring's slow
drift after its start (a few MHz a nanosecond at tt) cancels to first order. It gives f_0 (the
middle of the +step and -step frequencies), f_plus, f_minus, df_di_hz_per_a and vtop_v (the
rail's mean, taken the same way). A run that stops is made again with a 1.5 ps largest step.
