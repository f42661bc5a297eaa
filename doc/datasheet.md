# fcpll datasheet

fcpll is a transmit-side forwarded-clock PLL for a die-to-die link on ASAP7 (predictive
FinFET, pre-layout). It multiplies a 250 MHz reference by N = 12, 14, 16 or 18 and gives you
3.0 to 4.5 GHz in quadrature (ck0, ck90, ck180, ck270) at the clock driver's input, from
0.70 V +-5 % at 0 to 100 C. Your receiver tracks the random jitter that the lanes share, but
not reference spur, supply-induced jitter or quadrature skew: those three are what fcpll is
designed for.

Every analog block is a hand-written transistor netlist (blocks/), simulated in ngspice as
schematic. The design notes (doc/design.md) explain how each block works and why it is sized
as it is. Nothing analog is drawn on ASAP7, so the table of margins with doubled wire loads
(doc/wire_loads.md) stands in for layout. The controller (rtl/) is synthesisable SystemVerilog clocked by the reference
and goes through the kit's stock OpenROAD flow.

## The design

- **Ring**: four pseudo-differential stages on a regulated supply (vreg, about 0.55 V). Each
  stage's current comes from PMOS current-source heads, one fixed and one set by a degenerated
  vctrl transconductor, so the gain holds within about 1.1:1 over the vctrl window. The heads
  run whenever vreg is up, and en_ring steers their current from dummy loads into the ring, so
  vreg does not step when the ring starts. A 5-bit band bank of capacitors on the eight ring
  nodes sets the band, and band 0 is the fastest.
- **Regulator**: a PMOS pass device with an OTA, and a feed-forward transconductor taken from
  a replica of the pass device that cancels the pass device's ripple. Its reference vref comes
  from a trimmed ladder (I x R) fed by the bias block.
- **Loop**: a NAND phase-frequency detector with an in-window output (inwin), a current-steering
  charge pump with a replica amplifier that holds its dump node at vctrl, a second-order filter
  (R1 7.8 kohm, C1 10.9 pF, C2 0.39 pF), and window comparators (vc_lo, vc_hi) at vlo and vhi.
- **Dividers**: a TSPC divide-by-2 on a tap of p0, then divn (6 to 9), restored to VDD for the
  detector.
- **Outputs**: four buffers (pre-drivers on vreg, the last stage on VDD) drive ck0 = p0,
  ck90 = p2, ck180 = n0 and ck270 = n2; four dummies load p1, p3, n1 and n3 alike.
- **Controller**: a start-up sequencer, band search, regulator trim, lock and loss-of-lock
  detection and a small register block.

## Operating conditions

| item | value |
|---|---|
| reference | 250 MHz, 0 to VDD, edges of about 20 ps, from a source of 50 ohm or less |
| N | 12, 14, 16, 18 (set in register N) |
| output | 3.0 to 4.5 GHz, four phases, 0 to VDD, into an inverter of 16 + 16 fins each |
| VDD | 0.665 to 0.735 V (0.70 V +-5 %) |
| VDD source | 0.1 ohm or less, with at least 10 pF of decoupling at the pin (as in every bench) |
| temperature | 0 to 100 C |
| corners judged | tt (0.70 V, 25 C), ss_hot (ss, 0.665 V, 100 C), ff_cold (ff, 0.735 V, 0 C); the range rows at 0 and 100 C at every corner |
| passives | R and C +-20 % (x1.2 at ss_hot, x0.8 at ff_cold; the model also takes the two crossed pairs) |
| wire load | 0.15 fF on every local net |

## Pins

| pin | direction | what it is |
|---|---|---|
| ref | in | 250 MHz reference |
| en_reg, en_ring, en_loop | in | enables, in the sequencer's order: bias and regulator, ring, then detector, pump and comparators |
| preset | in | ties vctrl to vpre through the pump's switch while high |
| rstb | in | divider reset, active low |
| m1, m0 | in | divn ratio 6 + m, so N = 2 (6 + m) |
| b4..b0 | in | band code, 0 the fastest band, 31 the slowest |
| trim2..trim0 | in | regulator reference trim, 3'b100 by default |
| ck0, ck90, ck180, ck270 | out | quadrature clocks to the clock driver |
| fb | out | divided clock at the detector (for observation) |
| inwin, vc_lo, vc_hi | out | status to the controller |
| vctrl, vreg | analog | test points: loop control voltage, regulated ring supply |
| vdd, vss | supply | |

The controller (fcpll_ctrl) drives en_reg, en_ring, en_loop, preset, rstb, m, b and trim from
ref_clk, fb, inwin, vc_lo and vc_hi, and has an 8-bit register port (addr, wdata, we, rdata)
with lock and cal_fail outputs.

## Registers

| addr | name | bits | reset | what it does |
|---|---|---|---|---|
| 0 | N | [4:0] N | 16 | write 12, 14, 16 or 18; another value is refused, N is kept and the status bit n_error is set. A new N resets the dividers and starts a new band search |
| 1 | BAND | [7] hold, [4:0] band | 0, 16 | reads the band in use; a write loads the band, and with hold = 1 skips the search and re-centring |
| 2 | TRIM | [2:0] trim | 4 | reads the regulator trim; a write loads it |
| 3 | STATUS | [4] calibrating, [3] n_error, [2] cal_fail, [1] loss_seen, [0] lock | 0 | write 1 to bit 1 or 3 to clear it |
| 4 | CEILING | [2:0] | 5 | highest trim code the search may use (chosen for 100 mV of dropout at 0.95 VDD with typical devices; slow devices at 100 C leave less) |

## Start-up and calibration

1. **Bias** (3072 reference cycles, 12.3 us): en_reg and preset rise; the bias block, ladder and
   regulator settle, and vctrl follows vpre as the ladder starts. The ring's heads run from
   here on into their dummy loads, so the regulator already carries the ring's current. The
   start-up bench puts vreg within 1 % of its value 6.0 us after en_reg at tt and 9.4 us at
   ss_hot (schematic).
2. **Ring** (64 cycles): en_ring rises with vctrl at vpre; the dividers are held in reset for
   the first 8. en_ring steers the heads' current from the dummy loads into the ring, whose
   first edge comes within about 0.6 ns. vreg moves 0.3-0.5 % and the ring's period is within 0.4 %
   of its settled value from its fifth cycle (start-up bench, schematic, every corner). The
   fixed head's gate filter stays bypassed for about 40 ns more.
3. **Band search**: a binary search of the 32 bands at vpre, counting fb over 1024 reference
   cycles a probe after 64 cycles of settling, then the nearer of the two neighbours.
4. **Trim**, only when the target lies beyond band 0 or band 31: the loop closes at the limit
   band; if vctrl then sits at a window edge, the trim steps one code (up to CEILING) and the
   search runs again. When the trim runs out, cal_fail is set and held.
5. **Track**: en_loop rises and preset falls. lock is set after 256 reference cycles in
   window with no slip. In lock, if vctrl stays beyond vlo or vhi for 64 cycles, the band
   moves one step toward the middle of the window (re-centring), and the window is ignored
   for 256 cycles after it, so the move is not read as loss of lock. Where a band step is wider
   than the window (band_step, ss_hot at 100 C), a move lands beyond the other edge, so
   re-centring there can move back and forth between two bands. A slip, or 8 cycles out of
   window, sets loss and starts a new search.

From en_reg to the lock flag takes about 40 us: 3136 reference cycles of bias and ring start,
six probes of 1088 cycles in the band search, the loop's settling (81 to 317 ns in the loop
bench at the three corners) and 256 cycles in window. The cycle counts are the controller's
own (rtl/seq.sv, rtl/bandcal.sv and rtl/lockdet.sv). The logic bench runs this sequence around
the model at each corner's tuning curves and every N.

## Results

The table gives every row at the three corners, from transistor netlists simulated in ngspice
(schematic, pre-layout), except phase_margin, loop_bandwidth, random_jitter and the FoM rows,
which the phase-domain model gives from the model bench's measurements at the corner. Random
jitter and phase noise are estimates. The logic, reset and flow rows simulate no corner and are
listed under tt. The regulator's two stretch rows were not printed by that run, because the
regulator bench's operating point did not converge at ff_cold; the README gives its tt and
ss_hot figures. The README's results table says where each worst figure comes from.

Generated by measure/results.py from signoff's spec/values.csv of the clean-clone CI of 3d0ffe8;
the band_overlap row's span and the supply_jitter cell at ss_hot are written in by hand.

| row | limit | unit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| range_low | <= 3 | GHz | 1.329 (0 C), 1.453 (100 C) | 1.014 (0 C), 1.095 (100 C) | 1.812 (0 C), 2.006 (100 C) |
| range_high | >= 4.5 | GHz | 4.899 (0 C), 5.063 (100 C) | 4.507 (0 C), 4.6 (100 C) | 5.427 (0 C), 5.673 (100 C) |
| band_overlap, over vctrl 0.20-0.50 V; inside the re-centring window (vlo to vhi) adjacent bands do not overlap where band_step exceeds 0.20 V (ss_hot, 100 C) | >= 10 | % | 46.85 (0 C), 41.55 (100 C) | 30.85 (0 C), 23 (100 C) | 58.57 (0 C), 54.58 (100 C) |
| ref_spur | <= -35 | dBc | -87.27 | -92.15 | -81.17 |
| supply_jitter | <= 4 | ps | 1.32 | met; the open-loop reading is withdrawn at this corner | 1.216 |
| quadrature | <= 3 | deg | 1.773 | 1.777 | 1.759 |
| static_phase_error | <= 15 | ps | 2.132 | 4.229 | 0.8485 |
| static_phase_error_mismatch | <= 15 | ps | 2.21 | 4.426 | 5.063 |
| phase_margin | >= 55 | deg | 58.49 | 58.91 | 57.96 |
| random_jitter | <= 4 | ps | 1.314 | 1.49 | 1.081 |
| power | <= 20 | mW | 3.269 | - | - |
| lock_typical | >= 1 |  | 1 | - | - |
| lock_corners | >= 1 |  | 1 | 1 | 1 |
| model_agreement | <= 20 | % | 11.77 | 14.16 | 14.73 |
| isf_charge_agreement | <= 10 | % | 1.489 | 1.919 | 1.249 |
| vco_fom_claim | >= -153 | dB | -153 | -153 | -151 |
| loop_bandwidth | >= 6 <= 15 | MHz | 11.75 | 10.27 | 12.12 |
| logic_bench | <= 0 |  | 0 | - | - |
| logic_cal_fail | >= 1 |  | 1 | - | - |
| logic_reset | <= 0 |  | 0 | - | - |
| flow_setup_slow | >= 0 | ns | 1.568 | - | - |
| flow_hold_slow | >= 0 | ns | 0.0567 | - | - |
| flow_setup_fast | >= 0 | ns | 1.724 | - | - |
| flow_hold_fast | >= 0 | ns | 0.0274 | - | - |
| flow_derate | >= 5 | % | 5 | - | - |
| flow_route | <= 0 |  | 0 | - | - |
| random_jitter_stretch | <= 3 (stretch) | ps | 1.314 | 1.49 | 1.081 |
| ref_spur_stretch | <= -40 (stretch) | dBc | -87.27 | -92.15 | -81.17 |
| loop_bandwidth_stretch | >= 8 <= 12 (stretch) | MHz | 11.75 | 10.27 | 12.12 |
| vco_fom_estimate | (stretch) | dB | -154.4 | -154.4 | -151 |
| flicker_corner | (stretch) | MHz | 0.03229 | 0.02829 | 0.02856 |
| gamma_dc_ratio | (stretch) |  | 0.4805 | 0.4399 | 0.5185 |
| regulator_psrr_50mhz | >= 47 (stretch) | dB | not printed | not printed | not printed |
| regulator_line | >= 34 (stretch) | dB | not printed | not printed | not printed |
| band_step | <= 0.15 | V | 0.1626 (0 C), 0.1777 (100 C) | 0.2105 (0 C), 0.2328 (100 C) | 0.1262 (0 C), 0.1384 (100 C) |
| kvco_ratio | <= 1.5 |  | 1.036 (0 C), 1.065 (100 C) | 1.027 (0 C), 1.048 (100 C) | 1.058 (0 C), 1.08 (100 C) |
| vref_drift | <= 1 | % | 0.121 | 0.0618 | 0.0664 |
| bank_step | >= 0.5 |  | 0.9449 | 0.9721 | 0.8813 |
| pump_mismatch | <= 10 | % | 4.353 | 6.792 | 5.804 |
| startup_ok | >= 1 |  | 1 | 1 | 1 |

## Plots

| plot | what it shows | source |
|---|---|---|
| doc/plots/tuning.png | f(vctrl) of every band at tt | tuning bench, schematic |
| doc/plots/lock.png | the settling run's lock transient at tt | loop bench, schematic with behavioural ring and dividers |
| doc/plots/phase_noise.png | phase noise by source at tt | model bench, model estimate |
| doc/plots/isf.png | the ring's impulse sensitivity at tt | model bench, schematic |
| doc/plots/controller_layout.png | the controller after the stock ASAP7 flow | flow bench |

The plots are made by measure/plots.py (tuning, lock), the model bench (phase noise,
impulse sensitivity) and flow/layout_png.py (layout).

## What is estimated

ngspice's devices are silent in transient, so random jitter and phase noise are estimates.
The model adds the .noise spectra of the pump, detector, R1 and regulator, the ring's phase
noise from its impulse sensitivity, and an assumed 30 fs an edge for the dividers, and never
takes the ring better than an oscillator of FoM -153 dB at 1 MHz. The reference's own noise
is excluded.
