# fcpll review table

Each finding of the design review of the plan (R1 to R9) and each case of the second review,
with the test or run that shows its fix and where it stands. Every figure here comes from the
schematic (transistors, pre-layout) unless it says otherwise, and names the bench that made it.
"Block bench" figures come from the characterisation benches benches/pump.tcl,
benches/divider.tcl and benches/regulator.tcl, run by hand at each corner while the blocks were
designed (`FCPLL_CORNER=<corner> tclsh benches/<bench>.tcl`); they are not part of CI unless the
bench is in signoff/fcpll.toml (regulator, tuning and loop are).

## Design review of the plan (R1 to R9)

| # | fix in the design | shown by (file, figure) | stands |
|---|---|---|---|
| R1 | Band bits buffered on vreg inside the bank (blocks/bandbank.sp, inverter pairs `Nb*` on vreg); ring enable buffered on vreg inside the ring (blocks/ring.sp, `Nei*`) | the supply bench would show VDD's share through the bits; it is not built | built; not yet measured (supply bench pending) |
| R2 | div2's tap buffer, div2 and divn on vreg; divn's and outbuf's last stage alone on VDD (blocks/div2.sp, divn.sp, outbuf.sp) | divider bench: outbuf delay moves 0.29 / -0.64 ps (rise / fall) for VDD +-20 mV at tt, 0.30 / -1.06 ps at ss_hot | built; the supply bench (both edges) is pending |
| R3 | Single 6400-fin PMOS pass, one-stage OTA whose output tracks VDD through a diode-connected replica, feed-forward transconductor into the replica (blocks/ldo.sp) | regulator bench with the running ring (CI run): psrr_50mhz_db 32.7 (tt), 36.7 (ss_hot), 37.1 (ff_cold), against 47 | built; rejection short of its 47 dB aim (a stretch row), listed in the README; the supply row is pending |
| R4 | Ladder fed by the bias block's regulated, VDD-independent current (blocks/bias.sp amplifier 2, blocks/ladder.sp); top node 30 pF, RC corner 90 kHz (tt) to 140 kHz (ff_cold) | regulator bench (CI run): line_rejection_db 33.7 (tt), 39.6 (ss_hot), 36.4 (ff_cold); ladder top moves 0.5 mV (tt) and 2.8 mV (ss_hot) for VDD 0.665 -> 0.735 V (dev operating points) | built; the 0.1-100 MHz ripple sweep target is pending |
| R5 | 5-bit binary bank, 32 bands, unit 15.5 fF (blocks/bandbank.sp) | tuning bench (CI run of commit 9bf1291): fmin 2.897 GHz worst (ff_cold, 100 C), fmax 5.597 GHz worst (ss_hot, 100 C), overlap 22.4 % worst (ss_hot, 100 C); ss_hot, 0 C stopped at one operating point in that run and read 1.515 / 5.602 GHz, 38.0 % after the fix (`signoff sim ... tuning --corner ss_hot --at temp=0`) | range and overlap met at every corner and temperature; the band step is still open (second review, case 2) |
| R6 | vwin: two continuous comparators, offsets +0.6 / -1.4 mV at tt (blocks/vwin.sp, pump bench dev runs) | the logic's counts over >= 1024 cycles and the trim rule belong to the controller, not built | cells built; logic pending |
| R7 | pfd `inwin`: a flip-flop that samples XNOR(up, dn) on (ref OR fb) delayed; reset pulse 26.2 ps (tt), 34.2 (ss_hot), 21.7 (ff_cold) from the pump bench | window edge 60-65 ps (tt), about 45 ps (ff_cold), 75-80 ps (ss_hot) from offset sweeps of the pump bench's dev decks; lockdet is not built | cell built; its window spreads with gate speed (about +-25 %); lockdet pending |
| R8 | Loop filter placed for 10 MHz: zero 1.7 MHz, pole 69 MHz (blocks/lpf.sp); Kvco measured per corner by the loop bench (osc_kvco_* figures) | the model's worst phase margin and bandwidth over N, bands, window and spread are not built | filter built; the model is pending |
| R9 | Pump sources of 144 (NMOS, 3 x 48) and 128 (PMOS, 2 x 64) stacked fin-units (blocks/cp.sp) | the spur bench's 30-seed charge-balance run is not built; hand estimate of the pump bench's designer: about 3 ps at 3 sigma | built; not yet simulated under mismatch |

## Second review of the plan (five cases)

Each case was read against the design as it now stands and run where a bench exists.

| # | case, in brief | what was run | result | stands |
|---|---|---|---|---|
| 1 | A band move in lock (vctrl past 0.45 V) kicks the phase about 380 ps for about 60 cycles; lockdet calls 8 cycles out of window a loss of lock, so ordinary temperature drift would recalibrate and interrupt the clock | nothing: the controller is not built | the rule goes into the controller's description (signoff/pending, `logic`): a re-centring move must not be read as a loss of lock (a gradual band change, or lockdet held through the move), with a logic-bench case that re-centres with lock held | not built yet |
| 2 | One band step moves the locked vctrl by more than the 0.20 V re-centring window, so re-centring can hunt | the tuning bench prints band_step_max_v at every corner and temperature; it is the project's own row `band_step` (at most 0.15 V) in signoff/fcpll.toml | CI run of commit 9bf1291 (transistor chain, default trim): 0.154 / 0.189 V (tt, 0 / 100 C), 0.233 V (ss_hot, 100 C), 0.119 / 0.143 V (ff_cold, 0 / 100 C); ss_hot, 0 C 0.190 V in its rerun after the operating-point fix. It held: the worst step exceeds 0.15 V at tt and ss_hot | still open (row `band_step`, pending) |
| 3 | A constant-gm current times a resistor is PTAT, so vref rises with temperature and eats the regulator's headroom | dev operating points of bias and ladder at 0, 25, 100 C at each process | the bias block adds a term that falls with temperature (its second amplifier holds the ladder's top at 1.6 V(a) - 0.6 V(nr)); vref at code 4 holds within +-1 % over 0-100 C at each process (TT 0.5512 / 0.5509 / 0.5500 V); the process spread (SS +8 %, FF -6 %) is left to the trim | fixed in the design; its own bench row is not written yet (listed: `vref_temperature_row`) |
| 4 | The feed-forward cancellation rests on matching that no bench runs with mismatch | nothing: the regulator bench has no mismatch seeds yet | held for the plan; the regulator's rejection is short of its aim even without mismatch (R3 above) | still open (listed: `regulator_mismatch`) |
| 5 | Spur and static phase error are judged at vctrl 0.35 V only; at the window's ends the up current sags | pump bench: Iup / Idn at 0.45 V, ss_hot: 74.0 / 79.9 uA (-7.7 %); at 0.25 V, ff_cold: +7.2 % | held: the mismatch at the window's ends is several times that at mid-window; the spur bench that would judge it at 0.25, 0.35 and 0.45 V is not built | not built yet (listed: `spur_bench`, with the three vctrl points, and `lock_window_ends`); at ff_cold the loop bench's band locks at 0.448 V and does not settle in its 0.8 us run (lock_corners, pending) |

## Review of the first loop (R10 to R16)

| # | fix asked | what was run | stands |
|---|---|---|---|
| R10 | Kvco within 1.5:1 over vlo-vhi | staircase deck by hand, tt, band 16: 2.3, 0.38, 0.19 GHz/V over 0.20-0.25, 0.35-0.45, 0.45-0.50 V (doc/failures/ring-kvco-flat.md) | open: ring not re-cut, kvco_ratio row not written (pending) |
| R11 | ring's supply gain at most 2-3 Kvco, supply budget closed | supply bench at three corners: 20.6 ps pp (tt), 129.4 (ss_hot), 9.2 (ff_cold); Kvreg about 10.7 GHz/V at tt | open (supply_jitter pending) |
| R12 | bank span sized to the corners | nothing new | open (band_step pending) |
| R13 | C2 counts the ring's control capacitance | spur bench AC run at tt: 73.4, 93.6, 100.6 fF at vctrl 0.25, 0.35, 0.45 V; C2 of 0.12 pF designed, held back (not yet run in the loop) | open (filter_c2_ring pending) |
| R14 | buffers' trip point at the ring's mid-swing | nothing new | open (quadrature_duty pending) |
| R15 | replica buffer with at least Icp of drive | 1.5 Icp tail at tt in the spur bench: dump no longer collapses, peaks 80-148 mV at +-100 ps (doc/failures/cp-replica-drive.md); held back | open (pump_replica_drive pending) |
| R16 | CI within 45 min with every bench; settling run cut at its cause | profile of the settling run: the step sits at its 2 ps cap, larger caps fail at the detector's edges (doc/failures/loop-settle-cost.md) | open (loop_cost pending) |

## Ports of the top level chosen here

The plan lists the ports of the 12 leaf cells and none for the top level (blocks/fcpll.sp). The
cells keep the plan's ports unchanged. The top level's ports are this project's choice, and one
of them departs from the single `en` that every enabled cell has:

| port | what it is | reason |
|---|---|---|
| en_reg, en_ring, en_loop | three enables in place of one `en`: bias and regulator; the ring (and its bank's buffers); detector, pump and window comparators | the plan's sequencer (`seq`: bias, ldo, ring, calibration, then close the loop) starts each group on a settled supply; one enable would start the ring on a vreg that is still rising (about 2 us for the ladder's top from 10 uA) and close the loop before calibration. The controller drives the three in order |
| fb, vctrl, vreg | observation and test points | the benches and the controller read them; no cell port changes |
