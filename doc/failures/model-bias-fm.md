# Model: the ring's bias noise read through the impulse sensitivity, and tests that held nothing

**What failed.** The model bench printed 3.55 / 4.82 / 3.01 ps of random jitter at tt / ss_hot
/ ff_cold (clean-clone CI of 23a4a98, model, an estimate), but it read the ring's heads through
the eight nodes' impulse sensitivity, as if each node had its own uncorrelated share of their
noise. The heads feed one current into the stages' top rail (vtop), so their noise moves every
stage at once and reaches the phase as frequency modulation. The ring's phase noise was also set
once, at the impulse-sensitivity run's frequency (N = 16's band), and divided by (2 pi N fref)^2
for every N, so the worst N was misplaced. The model's unit tests caught none of nine
deliberate slips in the noise sum or the pump's figures.

## Cause

1. The impulse-sensitivity model sums uncorrelated node sources. A current shared by every stage
   is one coherent source whose conversion is df/dI of the running ring, not Gamma_rms of one
   node times the number of nodes. Read that way it came out about 6-7 dB low.
2. At equal power and FoM, L scales with f0^2, so time jitter holds across bands; the model
   held L instead.
3. The tests compared spectra in s^2/Hz and A^2/Hz with `pytest.approx`, whose default absolute
   tolerance of 1e-12 passes any two values of that size. Every noise comparison was vacuous.
   The impulse-sensitivity tests had the same hole for periods, charges and node noise, and one
   of their known answers (the white band's median) was wrong without it showing.

## Fix

1. The heads' noise is its own source, `bias_fm`: S_f = (df/dI)^2 S_i, S_phi = S_f / f^2. S_i is
   the whole vtop current's noise from `.noise` of ringbias alone, with vreg at the regulator's
   operating point, vctrl at vpre and vtop held at the running ring's mean
   (benches/lib/headnoise.tcl, every device's share from ngspice's own listing). df/dI comes from
   +20, -20, then +20 uA into vtop of the running ring at N = 16's band with the
   impulse-sensitivity run's loads, vreg forced, each step 2.4 ns long and read after 1.2 ns. The
   two +20 uA readings are averaged because the ring still drifts after its start (2-3 MHz a
   nanosecond, against about 32 MHz between the steps): with 0.7 ns of settling the readings
   were 4.0368 and 4.0312 GHz at tt. The bench also prints Kvco over the control head's gm, a
   cross-check that reads high by the start-up share of the control current (9.11e11 against
   8.10e11 Hz/A at tt).
2. The node-noise deck of the impulse-sensitivity run holds vtop for AC (1 F to ground, its DC
   left free), so `ring_isf` counts the stages' own noise and the foot's.
3. Both ring shares, and the supply gain, are referred from the frequency they were measured at
   to N fref by (N fref / f)^2 (`ring_scale_nN`). The FoM floor of -153 dB applies to the two
   ring shares together.
4. Every test of a small quantity has no absolute tolerance. Known-answer tests now cover each
   source's size and shaping (H for the pump, detector and divider; 1/(1+G) for R1, the
   regulator and the ring), the pump's mean Icp, the loop's delay, the detector's sqrt(2 stages),
   the pump noise's units, Kvreg as measured, the worst N in both orders and a known FM source.
   Twelve deliberate test bugs are kept in tests/mutations; `make mutations` applies each to a
   copy of the tree and all twelve are caught.

## Runs and figures

Model bench by `signoff sim signoff/fcpll.toml model --corner tt` on 0b668d5 (the ring before
its re-design; model figures, estimates): 5.71 ps at N = 18, of which bias_fm 5.60, ring_isf
0.88, regulator 0.60, R1 0.29, detector 0.17, pump 0.12 and divider 0.01 ps. df/dI is 8.10e11
Hz/A (a hand step in the review gave 8.24e11), the heads' noise 0.377 nA/rtHz at 1 MHz (Nr1 34 %,
Npy1 17 %, Npz1 16 %, Rr 10 %, Nsk 7 %), so the free ring's L(1 MHz) is -73.3 dBc/Hz from the heads
and -89.5 dBc/Hz from the stages (FoM -142.8 dB together, -159.0 dB for the stages alone). p0 rises
in 26.2 ps and falls in 20.8 ps (20-80 %), with Gamma_dc/Gamma_rms 0.53. The bench cost 7.35
core-minutes (the pump 102 s, the three kicked transients 69-77 s each, df/dI 14 s, the heads'
noise 0.1 s).

## With the re-designed ring: the runs' start

On the merged tree (the fixed head's gate filter, 400 kohm and 20 pF to vreg) the first model
bench stopped at every corner in its band scan: the rings ran near 1 GHz with a lopsided swing.
The impulse-sensitivity, scan and df/dI decks force vreg through 0.1 ohm and start from `uic`,
and vreg was not among their initial conditions, so it started at 0 V. The filter's capacitor
then carried vreg's rise onto the fixed head's gate, which held the head off for the filter's
8 us. Fix: the forced vreg and the ring's supply node are in every such deck's `.ic`. The
gain runs start from the regulator's whole operating point and were not affected.

The pump's operating point then failed at tt at every shunt (1e-9 and 1e-8 S, then source
stepping alone; 109 s of CPU a try): the three disabled rings on the held vctrl have floating
rails, and with the new bias cell Newton met a singular matrix in their MOS loads. The rings are
now stood in for in that operating point only, as the detector already was; the transient starts
them from 0 V, disabled, and the held vctrl does not see them move.

The fix for the noise itself is the ring's: a filtered gate on the fixed head (design review of
the corners, R17). With the re-designed ring, `signoff sim signoff/fcpll.toml model --corner C` on 53f2d8b (model,
estimates): random jitter 1.33 ps at tt (bias_fm 0.67, ring_isf 1.06, R1 0.30, regulator 0.23),
1.47 ps at ss_hot (bias_fm 0.75, ring_isf 1.18) and 1.14 ps at ff_cold, each worst at N = 18; the
ring is held at the FoM floor at tt and ss_hot (estimates -154.1 and -154.3 dB). The heads' noise
at 1 MHz is 0.076 nA/rtHz at tt, 78 % of it Rf's. The row random_jitter is met at every corner.
