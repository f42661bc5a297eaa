# Loop bandwidth: the spread over the corners and the passive pairs

## What failed

The specification's bandwidth row (the unity-gain bandwidth within 6 to 15 MHz over N = 12..18,
every corner and the passive spread; stretch 8 to 12 MHz) was missed at ss_hot in the
clean-clone CI of b12f252: 5.77-11.47 MHz (tt 6.88-11.76 MHz; ff_cold not measured there,
14.49 MHz by model.size.judge on the earlier ff_cold run's loop parameters). Phase margin was
58.0 / 56.0 deg (tt / ss_hot). All figures here come from the model, fitted to the model bench's
schematic block runs.

## Where the ends were

Worst cases of model.loop.loop_cases over the three corners (CI of b12f252 at tt and ss_hot,
model/corners/ff_cold.json at ff_cold; filter R1 7.07 k, C1 12 pF, C2 0.39 pF). Each factor is
moved alone from the end case:

| end | case | rfac to the other end | cfac | other N | other level | other corner |
|---|---|---|---|---|---|---|
| low, 5.77 MHz | ss_hot, N = 18 (band 0), vctrl 0.45 V, R x 0.8, C x 1.2 | x1.42 | x1.05 | x1.14-1.24 | x1.19-1.36 | x1.27 (tt), x1.62 (ff_cold) |
| high, 14.49 MHz | ff_cold, N = 12 (band 15), vctrl 0.45 V, R x 1.2, C x 0.8 | x0.70 | x0.97 | x0.94-0.96 | x0.84-0.92 | x0.72 (tt and ss_hot) |

Both ends sat on the crossed pairs, and R1's own spread moved the bandwidth 1.42-fold.

## Cause

The model held the pump's current at its value measured at the corner's rfac while it spread
R1 in the crossed pairs, so Icp x R1 took the full +-20 % of the resistors. The circuit did not
hold it either: the pump's reference was a mirror of the constant-gm core, whose current rises
about 40 % from 0 to 100 C and goes as rfac^-1.6 in moderate inversion (DC runs of the bias
block and the pump, vctrl held, by hand). Icp x R1 (DC Icp at 0.35 V in uA times R1 in kohm)
was 576 / 740 / 534 at tt / ss_hot / ff_cold with each corner's own passives, and 445-825 over
the crossed pairs.

## Attempt 1: a resistor-defined pump reference, and the model told (in the product)

The bias block now makes ibias_cp from 0.587 V(iref), the ladder's regulated top (flat over
temperature within 1 % at each process), across Rcp = 35 k x rfac, held by a third amplifier
(a 5T NMOS-input stage, a 2-stack PMOS source and its copy into the pump's diode, 1 pF on the
gate). The pump's current then goes as 1/rfac with R1, and model.loop scales the measured Icp
by rfac_measured / rfac in each passive pair (ICP_RFAC_POWER = -1). The loop parameters carry
the rfac of their pump run.

Hand DC runs (bias and pump, vctrl held at 0.25, 0.35 and 0.45 V, schematic):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp at 0.35 V, its own rfac, uA (old reference) | 81.6 | 87.3 | 94.4 |
| the same, new reference | 79.7 | 68.3 | 99.0 |
| Icp over 0-100 C at rfac 1 (the corner's process and supply), old | 74.3-104.1 | 84.1-114.3 | 68.1-94.8 |
| the same, new | 79.4-80.8 | 83.0-84.8 | 76.3-76.5 |
| Icp x R1 over rfac 0.8, 1.0, 1.2 (uA x kohm), new | 593 / 563 / 545 | 595 / 600 / 579 | 560 / 540 / 526 |

The pump's own law is rfac^-1.07 to rfac^-1.21 (the ladder top moves a little with the core's
current). Taking these DC currents instead of the 1/rfac law moves neither end and the worst
margin by 0.1 deg, because both ends sit at a corner's own rfac. The bias bench gives
vref_drift 0.12 / 0.06 / 0.07 % (0.11 / 0.05 / 0.08 before). A 20 mV step of VDD moves
ibias_cp by at most 0.6 % for about 1 ns, with no ringing.

Model bench with it (`signoff sim signoff/fcpll.toml model --corner C`, commit 43e3530, filter
unchanged):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth, MHz | 8.08-9.98 | 6.54-9.49 | 8.34-10.74 |
| worst phase margin, deg | 59.4 | 57.7 | 59.6 |
| Icp (transient, vlo / vpre / vhi), uA | 84.3 / 84.1 / 83.1 | 73.6 / 73.4 / 71.8 | 102.6 / 102.5 / 102.5 |
| jitter_rms_ps (an estimate) | 4.65 | 5.09 | 6.39 |

Over the corners 6.54-10.74 MHz: the spread fell from 2.5 to 1.64. The low end is now ss_hot,
N = 18 (band 0) at 0.45 V with R and C x 1.2, the high end ff_cold, N = 12 (band 14) at 0.45 V
with R and C x 0.8. A resistor pair moves the bandwidth only 1.03-fold. What is left is the
ring's gain relative to its frequency: Kvco / N is 0.069 GHz/V at the low end and 0.117 GHz/V
at the high end (Kvco / f0 0.27 to 0.44 per volt, where the plan asks 0.25 to 0.35). At
ss_hot, the N = 18 band's gain falls from 1.69 to 1.25 GHz/V across the window in the model
bench's three-level fit (chords 1.58 and 1.36 GHz/V). The lower ss_hot current also lowers
that corner's bandwidth at its own passives, so the ring's noise is less suppressed there and
ss_hot's jitter estimate rose from 4.70 to 5.09 ps.

## Attempt 2: the filter re-sized for the narrower spread (in the product)

With Icp x R1 held, model.size (C2 held at 0.39 pF for the spur, R1 C1 held at 85 ns for the
settling tail) on the three corners' loop parameters of attempt 1 gives R1 7.8 k and C1 10.9 pF:
worst phase margin 58.1 deg, bandwidth 7.13-11.71 MHz (model.size.judge), against 57.7 deg and
6.54-10.74 MHz with the filter before. The bandwidth is now about 19 % from the low limit and
22 % from the high one.

Model bench and loop bench on this filter (`signoff sim signoff/fcpll.toml BENCH --corner C`,
commit 4b92a4c, schematic blocks; bandwidth, margin and jitter from the model):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth, MHz | 8.80-10.87 | 7.13-10.33 | 9.07-11.71 |
| worst phase margin, deg | 59.3 | 58.1 | 58.6 |
| jitter_rms_ps (an estimate) | 4.42 | 4.96 | 5.92 |
| loop bench: lock, static error, step error | 225 ns, 0.64 ps, 13.7 % | 369 ns, 4.02 ps, 12.7 % | not run |

The ends are ss_hot, N = 18 (band 0) at 0.45 V with R and C x 1.2 (7.13 MHz), and ff_cold,
N = 12 (band 14) at 0.45 V with R and C x 0.8 (11.71 MHz). The loop bench still locks at tt and at ss_hot (the corner whose current fell most); in the
clean-clone CI of b12f252 it gave 233 ns, 0.62 ps and 13.4 % at tt, 357 ns, 3.62 ps and 12.1 %
at ss_hot. Power at tt is 3.26 mW (3.28 there). The jitter estimate at ss_hot is 0.26 ps worse
than that CI's 4.70 ps, since ss_hot's loop gain at its own passives is 14 % lower than with the
core's hot current. A 10 % higher R1 would take back only 0.1 ps there while costing 2.3 deg of
margin at tt (model.bench.figures on the same runs), so the jitter row does not hinge on the
bandwidth.

The other rows on the pump, the bias and the filter, by `signoff sim` at tt on the same commit
(schematic): the spur bench gives ref_spur -87.93 dBc and static_phase_error_mismatch 2.21 ps
(-88.1 dBc and 2.209 ps before, with the same pump on 10 uA and the same C2; R1's share of the
filter's impedance at 250 MHz is a little larger now), and the regulator bench gives 38.51 dB
of rejection at 50 MHz and 38.65 dB of line rejection (38.5 and 38.3 dB before). The pump bench
runs its pump on 10 uA and was not run. With the bias block's own current (the hand DC runs
above), the pump's up and down currents at the window's ends are 64.8 / 69.0 uA at 0.45 V,
ss_hot, and 102.4 / 96.0 uA at 0.25 V, ff_cold: (up - down) / down is -6.1 % and +6.7 %,
against -8.5 % and +6.9 % with the old reference.

## Not reached, and next steps

The stretch window (8 to 12 MHz) needs a spread of 1.5 at most, and the ring's Kvco / f0 gives
1.64. The next step is the ring's relative gain held over bands and corners, with its gain at
the window's ends measured at more than three levels. The model bench should also run its
pump deck at the crossed rfac (0.8 and 1.2 at tt, the other end at ss_hot and ff_cold), so that
the crossed pairs use a measured current in place of the 1/rfac law.
