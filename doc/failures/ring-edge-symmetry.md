# Ring: rise slower than fall (Gamma_dc not small)

The model bench printed Gamma_dc/Gamma_rms of 0.47-0.55 over the corners (R25), so the heads'
and stages' flicker upconverts with (Gamma_dc/Gamma_rms)^2 of about 0.28. The review's run at
tt (band 3, vreg 0.55 V) saw a 20-80 % rise of 26.0 ps on p0 against a fall of 20.6 ps; the
model bench on the merged ring (42ce4e1) read 26.6 / 21.2 ps at tt, 27.4 / 23.6 at ss_hot and
25.3 / 18.9 at ff_cold, gamma_dc_ratio 0.57 / 0.44 / 0.51.

## Cause

Both edges see the same overdrive: vtop and vbot are stiff on an edge's time scale (every
node's MOS loads tie to them), and p0 swings 0.075-0.372 V between them, so the pull-up's
Vsg and the pull-down's Vgs are both about 0.30 V. With P = N fins in the main pairs the slvt
PMOS is the weaker device, so the rise is slower.

## Fix

Main pairs P 580 / N 400 fins (was 480 / 480), the cross pairs unchanged (144 / 100 moved the
edges by 0.1 ps). Development deck (build/, not a bench): ring and bank at tt, band 3, vreg
0.55 V, vctrl 0.35 V, from the operating point with the ring's nodes in the clamp pattern,
6 ns, 20-80 % of p0's swing over the last 2 ns; schematic, on the filtered-head ring
(653308b):

| main pairs (P / N fins) | f (GHz) | p0 swing (V) | rise (ps) | fall (ps) |
|---|---|---|---|---|
| 480 / 480 | 4.130 | 0.075-0.372 | 25.08 | 20.00 |
| 540 / 420 | 4.136 | 0.075-0.372 | 23.23 | 21.42 |
| 580 / 400 (kept) | 4.142 | 0.075-0.371 | 22.36 | 22.11 |

The 580 / 400 pairs are in blocks/ring.sp from commit a83b0d0.

## Benches on the kept pairs

Each bench by `signoff sim signoff/fcpll.toml BENCH --corner C`, one at a time, schematic, on
a83b0d0 (the ideal-capacitor binary bank). "Before" is the README's table (the clean-clone CI
of f8ff97f and that round's runs, P = N pairs).

Model bench (random jitter and phase noise are estimates: ngspice's devices are silent in
transient):

| figure | tt | ss_hot | ff_cold | before (tt / ss_hot / ff_cold) |
|---|---|---|---|---|
| p0 rise / fall, ps | 23.75 / 23.37 | 24.86 / 26.10 | 23.56 / 21.83 | 26.6 / 21.2, 27.4 / 23.6, 25.3 / 18.9 |
| gamma_dc_ratio | 0.503 | 0.482 | 0.544 | 0.57 / 0.44 / 0.51 |
| Gamma_rms, Gamma_dc | 0.652, 0.328 | 0.626, 0.302 | 0.616, 0.335 | |
| random_jitter, ps (at most 4) | 1.327 | 1.487 | 1.125 | 1.33 / 1.48 / 1.14 |
| phase_margin, deg (at least 55) | 57.69 | 58.47 | 57.46 | 57.7 / 58.2 / 57.5 |
| loop_bandwidth, MHz (6-15) | 9.16-12.29 | 7.49-10.99 | 9.76-12.46 | 9.06-12.29, 7.22-11.03, 9.74-12.43 |
| isf_charge_agreement, % (at most 10) | 2.68 | 1.39 | 7.02 | 0.97 / 0.98 / 0.25 |
| vco_fom_estimate, dB | -154.10 | -154.05 | -150.83 | -154.1 / -154.3 / -150.8 |
| model_cpu_min | 9.10 | 9.50 | 10.95 | 8.6 / 11.4 / 10.4 |

Tuning bench (0 / 100 C):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fmin, GHz (at most 3.0) | 1.330 / 1.447 | 1.015 / 1.089 | 1.813 / 1.999 |
| fmax, GHz (at least 4.5) | 4.924 / 5.085 | 4.529 / 4.614 | 5.460 / 5.706 |
| band overlap, % (at least 10) | 46.7 / 41.9 | 30.1 / 23.3 | 58.7 / 54.8 |
| band_step_max, V (at most 0.15) | 0.163 / 0.177 | 0.213 / 0.232 | 0.126 / 0.138 |
| kvco_ratio_max (at most 1.5) | 1.036 / 1.063 | 1.014 / 1.048 | 1.054 / 1.078 |
| Kvco, GHz/V | 1.79 / 1.53 | 1.64 / 1.46 | 1.80 / 1.56 |
| Kvreg, GHz/V | 6.22 / 3.80 | 5.87 / 3.68 | 6.34 / 3.97 |
| cpu_core_min | 5.63 / 5.12 | 4.26 / 4.10 | 5.78 / 5.31 |

Against the README's worst figures: range_low 1.999 against 1.99 GHz (ff_cold, 100 C),
range_high 4.529 against 4.522 GHz (ss_hot, 0 C), band_overlap 23.3 against 21.7 %, band_step
0.232 against 0.237 V (ss_hot, 100 C), kvco_ratio 1.078 against 1.077 (ff_cold, 100 C).

Quadrature bench (30 seeds, abs(mean) + 3 std of each spacing's signed error, limit 3 deg):
| figure | tt | ss_hot | ff_cold | before (tt / ss_hot / ff_cold) |
|---|---|---|---|---|
| quadrature, deg at 3 sigma (at most 3) | 1.695 | 1.697 | 1.683 | 1.75 / 1.72 / 1.73 |
| worst spacing at 4.5 GHz, its mean and std (deg) | ck270->ck0: -0.102, 0.531 | ck270->ck0: -0.098, 0.533 | ck90->ck180: +0.147, 0.512 | |
| nominal error, deg | 0.030 | 0.053 | 0.045 | |
| duty, % | 49.71-50.63 | 50.76-51.72 | 49.38-50.32 | 49.1-51.2 over the corners |
| cpu_core_min | 9.76 | 9.33 | 12.41 | 12.0 / 11.5 / 11.0 |

## What the edges' balance did to Gamma_dc

Not enough: gamma_dc_ratio moved from 0.57 / 0.44 / 0.51 to 0.50 / 0.48 / 0.54, so the equal
20-80 % edges do not bring it near 0.2, and ss_hot and ff_cold moved up. The impulse
sensitivity of a kick into p0 (the model bench's 0.5 % charge run, x in cycles from the rising
zero crossing of p0 - n0; p0 is high over x = 0.10-0.40 and low over 0.60-0.90) at tt:

| x | 0.02 | 0.10 | 0.21 | 0.31 | 0.37 | 0.47 | 0.57 | 0.87 | 0.97 |
|---|---|---|---|---|---|---|---|---|---|
| Gamma | +1.11 | +0.92 | +0.76 | +0.48 | -0.18 | -0.48 | -0.41 | +0.55 | +1.06 |

The peak at p0's rise (+1.1) is more than twice the peak at its fall (-0.48), and while p0 is
high a kick still moves the phase by +0.3 to +0.9 of the peak for a third of the cycle; ss_hot
(+1.01 against -0.58) and ff_cold (+1.05 against -0.40) read alike. That is the top and bottom
of the waveform, not its edges: a high node hangs on vtop, the current-starved rail that every
stage shares, so charge put on it while it is high lifts vtop and speeds every stage, where a
low node sits on vbot through the foot switch, a low impedance that takes the charge away. The
next step is a foot current source matched to the head (the ring starved from both rails), not
built this round.

The figure itself is uncertain: the model bench places its 20 kicks from the band scan's
frequency (3.950 GHz at tt, 1.2786 ns apart = 5.05 periods) while the reference run runs at
3.939 GHz, so each kick steps 0.036 of a cycle and the 20 cover x = 0.87-1.57: 70 % of the
cycle, none of p0's low plateau (0.62-0.87 at tt, 0.62-0.89 ss_hot, 0.65-0.90 ff_cold).
Gamma_dc interpolates linearly across the gap (from -0.41 to +0.55 at tt). The model bench is
not changed here (it is not part of this block); a placement from the reference run's own
period would sample the whole cycle.

## Where it stands

The pairs stand where range, kvco_ratio, quadrature, random_jitter and the model rows hold
(the tables above). gamma_dc_ratio is over 0.2 at every corner, so the project row on it is
not added and ring_edge_symmetry stays in signoff/pending with these figures.

## On the merged tree

After the merge of main (af00c0b: the blocks and benches of main at d3a5394, the ring bias
with its heads steered rather than switched), `signoff sim` one at a time, schematic:

- tuning bench at ss_hot: fmin 1.014 / 1.095 GHz, fmax 4.507 / 4.600 GHz, overlap 30.8 /
  23.0 %, band_step 0.211 / 0.233 V, kvco_ratio 1.027 / 1.048, kvco_reading_error 1.44 /
  1.78 %, Kvco 1.63 / 1.44 GHz/V, Kvreg 5.78 / 3.72 GHz/V, 4.78 / 4.50 core-minutes (0 /
  100 C): range_high is 4.507 GHz at 0 C, 0.15 % over its limit;
- model bench at tt: stopped at its regulator noise deck (noise_reg: the transient operating
  point failed, time step too small, at xldo.tail), so gamma_dc_ratio and the edges were not
  measured on the merged tree; not examined here (the deck's ring and regulator are not part
  of this block);
- quadrature bench at tt: 1.769 deg at 3 sigma (ck0->ck90 at 4.5 GHz, mean -0.011, std 0.586
  deg), nominal error 0.033 deg, duty 49.75-50.52 %, 9.28 core-minutes.
- model bench at ss_hot: ran; p0 rise / fall 24.81 / 25.97 ps, gamma_dc_ratio 0.440,
  random_jitter 1.488 ps (an estimate), phase_margin 58.92 deg, isf_charge_agreement 1.92 %,
  6.14 core-minutes; so the tt stop is not on every corner. ff_cold was not run there.
