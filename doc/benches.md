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
