Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the requirement and
the plan. The design was reviewed again on the first loop that locked on transistors and at the
close of the corners. Each finding below is a failing case that the reviewers showed, and the plan was changed as its
fix says. No requirement was eased. Severity is *high* where the case fails a binding row or
stops the loop, *medium* where it costs a margin or a stretch row, and *low* where it only costs
time or clarity. Every figure comes from the schematic (transistors, pre-layout) unless it says
model, and names the run that made it. The last column names the bench or test that covers each
case, so you can run it again at the corner it gives.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - shown by, and result
   * - R1
     - Band-bank switch gates and the ring's enable came from VDD logic, so VDD reached the ring's frequency around the regulator: an on switch's resistance moves 4.4 % for 20 mV, 4 to 8 ps pp at 50 MHz.
     - high
     - Band bits and enable buffered on vreg inside the bank and the ring (inverter pairs on vreg).
     - Supply bench, every control bit driven from the rippled VDD through its own source. The bits' share is inside the bench's total and not split out.
   * - R2
     - Output buffers, the divider tap and the dividers on VDD, fed by a ring that swings to vreg: 1.8 to 2.5 ps pp from the first stage's trip point, plus the chain's delay.
     - high
     - Pre-drivers, tap buffer, div2 and divn on vreg; one level-restoring stage on VDD.
     - Divider bench at tt: the buffer's delay moves 0.29 / -0.64 ps (rise / fall) for VDD +-20 mV; supply bench, both edges. Supply bench: the buffers' share 0.0-0.2 ps and the divider's 0.12-0.19 ps at the three corners.
   * - R3
     - The supply row worked open loop, and the regulator's rejection failed at ss_hot (a stacked pass in triode, a fixed feed-forward gain).
     - high
     - Single PMOS pass, one-stage OTA whose output tracks VDD, feed-forward transconductor from a replica of the pass device; the supply bench is the loop's alternative named by the specification, times the worst 1/(1+G).
     - Regulator bench, psrr_50mhz_db at each corner: 30.1 / 32.2 / 35.2 dB (tt / ss_hot / ff_cold) at the worst of ten mismatch seeds in CI, short of its 47 dB stretch row at every corner (pending, regulator_psrr_ss_hot).
   * - R4
     - The ladder hung on VDD, so vreg followed VDD below its RC corner: about 130 ps pp for 20 mV at 0.3 MHz.
     - high
     - Ladder fed by the bias block's VDD-independent current; RC corner 90 kHz (tt) to 140 kHz (ff_cold).
     - Regulator bench, line_rejection_db: 38.82 / 46.49 dB at tt / ss_hot (clean-clone CI of 3d0ffe8) and 37.32 dB at ff_cold (signoff sim on 60674e2). The ripple sweep (make ripple, doc/ripple.md; tt on 6fba0dc, ss_hot and ff_cold on f4b6053, schematic sensitivities through the model) finds the window open at every corner: 5.97 / 8.85 / 6.12 ps pp at 4.5-5.6 MHz, below bandwidths of 8.0-8.3 MHz, from the regulator's flat 34-37 dB below 20 MHz and, at ss_hot, the ladder's vref at -22 dB up to about 0.6 MHz (corner near 1.5 MHz). Open (pending, ripple_window).
   * - R5
     - A 4-bit binary bank cannot give both the range and 10 % overlap at the corners.
     - high
     - 5-bit bank, 32 bands.
     - Tuning bench at 0 and 100 C at every corner. fmin 2.885 GHz worst (ff_cold, 100 C), fmax 5.605 GHz worst (ss_hot, 100 C), overlap 30.2 % worst (ss_hot, 100 C): met.
   * - R6
     - Calibration picked the band nearest at vpre over 64 counts (+-52 mV) and trimmed at band limits into dropout and a false cal_fail.
     - high
     - Counts over 1024 cycles; trim only when the target lies beyond the limit band, clamped for 100 mV of dropout at 0.95 VDD with typical devices (slow devices at 100 C leave less); the vwin block's two comparators re-centre after lock.
     - Logic bench (cases at every corner's tuning curves, the trim and calibration-failure cases, re-centring both ways): failures 0, cal_fail_flagged 1.
   * - R7
     - The lock detector could not see lock: a 64-cycle count resolves 1.6 %, and aligned edges dither into false loss of lock.
     - high
     - Lock after 256 consecutive in-window cycles of the detector's inwin (60 ps window) with no slip; fb count sampled half a reference period from its edge.
     - Logic bench: false-lock (0.3 % off), slip, dither and out-of-window cases, failures 0. Detector's reset pulse 26 ps (tt), 34 ps (ss_hot), 22 ps (ff_cold), pump bench.
   * - R8
     - The model judged margin and bandwidth at one Kvco and without the sampling lag: 65 deg printed where 52.8 deg holds.
     - high
     - Kvco per band over the whole window, Td with Tref/2, worst over N, bands, window and the passive spread; filter zero at BW/6, pole at 7 BW.
     - Model bench, phase_margin_deg and bandwidth_mhz, worst over N, bands, the window and the passive spread: with the re-cut ring (R10) and the filter sized by the model, 55.4-57.6 deg and 6.60-14.49 MHz over the corners (model.size.judge on the model bench's loop parameters).
   * - R9
     - The static phase error budget left out random pump mismatch: 8 to 10 ps at 3 sigma with 32 fin-units.
     - high
     - Pump current sources of at least 90 stacked fin-units (144 NMOS, 128 PMOS).
     - Spur bench, 30 named seeds at charge balance. The seed loop is written on a branch: 2.26 ps (tt) and 4.56 ps (ss_hot) at 3 sigma with the held-back pump repair; it is not yet in the product (pending, static_phase_error_mismatch).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - shown by, and result
   * - 1
     - A one-band move in lock (vctrl past 0.45 V as the die warms) kicks the phase about 380 ps for about 60 cycles; a lock detector that calls eight cycles out of window a loss of lock would recalibrate and stop the forwarded clock.
     - high
     - Re-centring moves hold lock; the logic bench re-centres in both directions with lock held.
     - Logic bench (cocotb on Icarus around the phase-domain plant): failures 0, the re-centring cases included.
   * - 2
     - With bands that overlap widely, one band step moves the locked vctrl by more than the 0.20 V window, so re-centring can hunt between two bands.
     - high
     - The project's row band_step (at most 0.15 V); bank span sized to the corners' need (R12).
     - Tuning bench: 0.230 V at ss_hot, 0.182 V at tt, 0.144 V at ff_cold with the re-cut ring and the ideal-capacitor bank. A bank of NMOS gate-capacitor units (the ring's own kind of load) met it at every corner and temperature (0.106-0.134 V) but moved the quadrature row to 3.90 deg at tt under mismatch, so it was taken back out. Open (pending).
   * - 3
     - A constant-gm current through a resistor is proportional to absolute temperature, so vref would climb into the regulator's headroom when hot.
     - medium
     - The bias block adds a term that falls with temperature; the process spread is left to the trim.
     - Bias bench (bias and ladder, trim code 4, temperature swept 0-100 C at each corner): the project's row vref_drift, 0.11 % (tt), 0.05 % (ss_hot), 0.08 % (ff_cold) against 1 %.
   * - 4
     - The feed-forward cancellation rests on matching that no bench ran with mismatch.
     - medium
     - The regulator bench runs ten named mismatch seeds on every regulator device. A re-sized mirror load that puts vreg within 8 mV of vref is held back (it loses lock with the committed ring).
     - Regulator bench with ten named seeds and the offset fix (vreg -1.4 / +6.6 mV from vref at tt / ss_hot): 38.5 / 37.7 / 37.3 dB at 50 MHz at the worst seed (tt / ss_hot / ff_cold), short of the 47 dB stretch row; line rejection 38.3 / 46.6 / 37.2 dB, met.
   * - 5
     - The spur and static error were planned at vctrl 0.35 V only; near the window's ends the up current sags and the pump's mismatch grows.
     - medium
     - The spur bench runs at vctrl 0.25, 0.35 and 0.45 V and reports the worst; its 30-seed charge balance runs at the vctrl of the largest nominal offset.
     - Spur bench: ref_spur -84.7 dBc worst at tt, met at every corner. The loop locked near each end of the window is not run (pending, lock_window_ends).

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - shown by, and result
   * - R10
     - The ring's gain falls tenfold over the vctrl window (tt, band 9: 2.9 to 0.27 GHz/V), so the crossover moves about 3x with the lock point and the loop barely has gain at ff_cold's lock point (0.448 V).
     - high
     - Kvco within 1.5:1 over vlo to vhi in every band that holds 3.0-4.5 GHz (the project's row kvco_ratio).
     - Tuning bench with the re-cut ring (PMOS current-source heads, a degenerated vctrl transconductor): kvco_ratio 1.02-1.08 at every corner and temperature (1.06 at tt on the merged tree). Model bench: phase margin 55.4-57.6 deg and bandwidth 6.60-14.49 MHz over the corners with the filter re-sized by the model (R1 7.07 k, C1 12 pF, C2 0.39 pF). Loop bench: locked at every corner (tt 349 ns on the merged tree; ss_hot 437 ns and ff_cold 185 ns with the earlier pump and filter).
   * - R11
     - The ring is about 12 times more sensitive to vreg than to vctrl, so the supply row fails by about two.
     - high
     - A lower supply gain (current sources between vreg and the ring) and a regulator rejection at 50 MHz that holds with mismatch.
     - Supply bench (open loop at the measured lock point, times the model's worst 1/(1+G) at 50 MHz): 1.97 ps pp at tt, 3.75 at ff_cold against 4; Kvreg 3.2-6.3 GHz/V, up to 3.7 Kvco (pending, ring_supply_gain). The regulator's noise through Kvreg is also half of the random-jitter estimate (pending, random_jitter).
   * - R12
     - The band bank spans 1.5 to 6.7 GHz where 3.0 to 4.5 GHz is asked, so its steps are too wide (band step 0.233 V at ss_hot, 100 C).
     - medium
     - Size the span to the corners' need with the re-cut ring's gain.
     - Tuning bench: range and 10 % overlap met at 0 and 100 C at every corner (fmin 2.18 GHz, fmax 4.74 GHz, overlap 23.7 % worst); band_step 0.230 V worst. Open: see case 2.
   * - R13
     - The ring loads vctrl with about 0.1 pF that the filter and the settling run left out, moving the filter's pole from 69 to 48 MHz.
     - medium
     - Load vctrl with the ring's control capacitance in every pump bench and the settling run; count it in C2.
     - The loop, pump and spur benches load vctrl with the ring (6.2-6.5 fF with the re-cut ring, AC run at the corner); the model counts it and the pump's 2.5 fF beside C2, and C2 is 0.39 pF from the model's sizing.
   * - R14
     - The buffers' first stage tripped near 0.28 V while the ring's mid-swing is 0.26 V, so duty was 46.4 % at tt, 4.5 GHz.
     - medium
     - An AC-coupled first stage biased at its own trip point by a resistor from its output, so it slices the ring's waveform at its mean at every corner.
     - Quadrature bench with the re-cut ring: 3.29 deg at ss_hot (missed); with mismatch on one block at a time (15 seeds) the buffers alone gave 3.35 deg, the ring 1.99, the bank 1.62, so the first stage went to 24+24 fins and the stages behind it were doubled: 2.02 / 2.72 / 1.47 deg (tt / ss_hot / ff_cold), duty 49.2-52.6 %. Duty has no row; a duty-cycle corrector comes later (the specification, section 1).
   * - R15
     - The pump's replica buffer could not carry the pump current, so dump collapsed under a lone pulse and the pump's gain depended on the error's size and sign.
     - high
     - A replica buffer with at least Icp of output drive.
     - Spur bench: the replica buffer's tail is 115-148 uA over the window; dump stays within 6-19 mV of vctrl at +-20 ps and 27-54 mV at +-100 ps; the pump's own charge per net pulse width spreads 7.6-8.3 %, the detector's net pulse is 1.12-1.24 times a 20 ps error. Dump tracking within a few mV is not met (pending, pump_replica_drive).
   * - R16
     - CI's cost left no room for the remaining benches: 44.9 min and 266 core-minutes with three of ten benches; the settling run alone 24 min at its 2 ps step.
     - high
     - Every bench's cost in the README; the whole CI within 45 min on 8 cores; the settling run's cost cut at its cause.
     - The settling run's time step is paced by breakpoints about the edges a behavioural run predicts, on a 3 ps grid at ff_cold, where a 5 ps grid let steps over 2 ps through the detector's switching; one in-lock run of ten cycles at N = 18; short tuning runs; the pump fault on the model's loop-gain runs and the bank fault on a bank bench. The clean-clone CI of 3d0ffe8 took 48 minutes and 329 core-minutes (SIGNOFF OPEN), against 88 minutes and 341 core-minutes for dfe1830. The aims of 45 minutes and about 200 core-minutes are not met (pending, loop_cost).

Review of the corners
---------------------

Held on the design at the close of the corners, by reading its netlists, benches, model and
tests, by short runs of its own blocks and by mutating copies of the measurement and model code.
The runs named below are `signoff sim` runs of this round's branches, each on the schematic;
the clean-clone CI of this round is in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - shown by, and result
   * - R17
     - The ring's fixed head was a 90x unfiltered copy of a 20-30 uA reference: 0.42 nA/sqrt(Hz) from 1 to 100 MHz on 2.02 mA at ss_hot, about 6.8 ps rms from that source alone.
     - high
     - The fixed head's gate filtered (400 kohm, 20 pF to vreg, 8 us), bypassed with a start drive for about 70 ns after enable; the start-up share Nps only during the start; Nhc 916 fins and the fixed head 2944 for the same Kvco.
     - Head-noise run of the model bench: 0.071-0.076 nA/sqrt(Hz) at 1 MHz and 0.022 at 10 MHz (5.4-6.1 and 17-20 times lower). random_jitter 1.33 / 1.47 / 1.14 ps at tt / ss_hot / ff_cold (model, an estimate), met; the 3 ps stretch is met too. Tuning bench: range and 10 % overlap hold at 0 and 100 C, range_high 4.522 GHz at ss_hot, 0 C (thin), and 4.507 GHz in the clean-clone CI of 3d0ffe8 with the balanced pairs and the steered heads.
   * - R18
     - The bias noise was read through the eight nodes' impulse sensitivity, about 6-7 dB low.
     - high
     - The heads as FM: the heads' .noise at the running top rail times df/dI from a current step into it, in the model bench's own run; the stages' node noise with the top rail held.
     - Model bench: df/dI 8.75e11 / 8.94e11 / 8.70e11 Hz/A, the heads' share 0.67 / 0.75 / 0.62 ps and the stages' 1.06 / 1.18 / 0.87 ps (tt / ss_hot / ff_cold); known-answer test of a known FM source.
   * - R19
     - The ring's noise was not referred to each N's frequency, so the worst N was misplaced.
     - medium
     - Ring and supply gain referred to N fref by (N fref / f_isf)^2, printed per N; the worst N reported.
     - Model bench: worst N = 18 at every corner (tt 1.28 / 1.29 / 1.32 / 1.33 ps at N = 12 / 14 / 16 / 18); unit tests of the referral and the worst N in both orders.
   * - R20
     - Nine mutations of a copy passed all model tests; pytest.approx's default absolute tolerance of 1e-12 passed every comparison of noise densities and times whatever their value.
     - high
     - Known-answer tests for each source's shaping and size, the mean Icp, the delay term and the worst N, with no absolute tolerance; twelve deliberate test bugs in tests/mutations.
     - `make mutations` on the merged tree (40bd504): all twelve caught.
   * - R21
     - The quadrature figure was the mean + 3 std of each seed's absolute worst (about 2.6 sigma), and seeds restarted from saved node voltages.
     - high
     - abs(mean) + 3 std of each spacing's signed error at each frequency, worst printed; seeds set by alter in one settled run a frequency; vreg from the bench's own regulator curve.
     - Quadrature bench: 1.74 / 1.72 / 1.73 deg at tt / ss_hot / ff_cold, met (worst at 4.5 GHz; duty 49.1-51.2 %); tests across spacings and frequencies in both orders.
   * - R22
     - Benches read figures that other runs made: the supply bench's loop factor from a committed copy, the spur bench's typed vreg and band; the supply window sat in the start's settling tail; the regulator ran nominal only.
     - high
     - The supply bench measures Icp, Kvco, C(vctrl) and the filter at its lock point, runs the regulator's worst seed and fits three tone cycles after a drift check; the spur bench finds its own vreg and band; model/corners removed.
     - On the ring with the filtered head the single run's drift check stopped at every corner: the start's tail (vreg, the bank's off plates and the fixed head's filtered gate still moving) read as a falling tone. The bench now runs the same deck twice from the same start, with and without the ripple, and reads every edge as their difference, so the tail cancels; the drift check stands on the difference. Supply bench (signoff sim): 1.32 ps pp at tt on the final ring (1f8cd79), 1.086 at ss_hot and 1.201 at ff_cold on dd73140 (the ring before its steered heads), met; the difference's tone cycles within 0.3-2.7 %. Spur bench: -81.2 dBc and 5.06 ps at 3 sigma worst (ff_cold), on its own vreg and band.
   * - R23
     - Start-up was never benched; the bias block's start aborted in ngspice.
     - high
     - A start-up bench from en_reg with the sequencer's waits; the bias block's amplifier 1 compensated (512-fin MOS capacitor) so its start no longer rings near 15 GHz; preset from en_reg.
     - The first bench showed vreg stepping 2.4-3.3 % when the ring's load arrived at en_ring (1.13 to 5.43 mA at tt). The ring's bias and heads now run whenever vreg is up, and en_ring only steers the heads' current from dummy loads into vtop. Start-up bench (signoff sim on ba5c441): vreg 0.34 / 0.54 / 0.32 % from its final value at en_ring, period error 0.34 / 0.36 / 0.37 % at cycle 5, no stage latched, startup_ok 1 at tt / ss_hot / ff_cold. At slow devices and 0 C (make crossings) it misses (vreg 1.18 % off), since vref is still settling through the trim mux when the sequencer's wait ends (pending, crossings).
   * - R24
     - The tuning bench read its third period after a start, inside the ring's start drift.
     - medium
     - The band holding 4 GHz run settled at 0.25, 0.35 and 0.45 V; the third periods' chord-gain error printed as kvco_reading_error_pct; kvco_ratio from settled runs above 2 %.
     - Tuning bench: kvco_reading_error_pct 0.58-1.37 % over the corners and temperatures, so kvco_ratio (1.02-1.08) stands on the third periods.
   * - R25
     - The ring's edges were not symmetric (rise 26.0 ps, fall 20.6 ps on p0 at tt), so Gamma_dc was not small.
     - medium
     - Main pairs of P 580 and N 400 fins balance the edges; a foot source matched to the head is not built.
     - Main pairs of P 580 / N 400 fins taken in (a83b0d0). Model bench: rise 23.75 / 24.86 / 23.56 ps, fall 23.37 / 26.10 / 21.83 ps (tt / ss_hot / ff_cold), so the edges are balanced, but gamma_dc_ratio stays 0.50 / 0.48 / 0.54: the impulse sensitivity stays high while p0 is high, because a high node hangs on vtop, the current-starved rail all stages share. Range, overlap, kvco_ratio, quadrature (1.70 deg worst) and random_jitter hold. A foot source matched to the head is the next step (pending, ring_edge_symmetry).

Ports of the top level
----------------------

The plan lists the ports of the 12 leaf cells and none for the top level (blocks/fcpll.sp). The
cells keep the plan's ports unchanged. The top level's ports are this project's choice, and one
of them departs from the single `en` that every enabled cell has:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - port
     - what it is
     - reason
   * - en_reg, en_ring, en_loop
     - three enables in place of one `en`: bias and regulator; the ring (and its bank's buffers); detector, pump and window comparators
     - the plan's sequencer (`seq`: bias, ldo, ring, calibration, then close the loop) starts each group on a settled supply; one enable would start the ring on a vreg that is still rising (about 2 us for the ladder's top from 10 uA) and close the loop before calibration. The controller drives the three in order
   * - fb, vctrl, vreg
     - observation and test points
     - the benches and the controller read them; no cell port changes
