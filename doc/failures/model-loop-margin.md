# Model: phase margin and bandwidth with the committed and the re-cut ring

## First run: the committed ring

The model bench at tt (`signoff sim signoff/fcpll.toml model --corner tt`, schematic blocks,
model figures) gave a worst phase margin of 33.7 deg (limit 55) and a unity-gain bandwidth
of 1.69 to 21.7 MHz (limits 6 to 15 MHz) over N = 12..18, vctrl 0.25 to 0.45 V and the four
passive pairs.

Cause: the ring's gain fell about twelvefold over the window in every band the loop uses (band
8: 3.09, 1.83, 0.92, 0.52, 0.26 GHz/V at 0.25, 0.30, 0.35, 0.40, 0.45 V; the design review of
the first loop, R10). The filter was sized for 1.2 GHz/V, so the crossover moved from 21.7 MHz
(N = 16 at 0.25 V, R x 1.2, C x 0.8) to 1.7 MHz (N = 14 at 0.45 V, R x 0.8, C x 1.2).

Fix: the ring's re-cut for a flat gain over the window (R10). The filter was not re-sized
against the old curve.

## Second run: the re-cut ring (tt, ss_hot, ff_cold)

Model bench on this branch (`signoff sim signoff/fcpll.toml model --corner C`, the re-cut
ring, the committed filter R1 = 10.5 kohm, C1 = 9 pF, C2 = 0.22 pF and the committed pump;
model figures from schematic block runs):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| worst phase margin (limit 55 deg) | 60.2 deg (N = 12, 0.25 V, R, C x 1.2) | 59.5 (N = 14, 0.45 V, R, C x 1.2) | 56.7 (N = 12, 0.45 V, R, C x 1.2) |
| bandwidth, smallest - largest (limits 6-15 MHz) | 7.08 - 13.27 MHz | 7.94 - 13.72 | 7.96 - **15.69** (N = 12, 0.45 V, R x 1.2, C x 0.8) |
| Icp at vlo / vpre / vhi, uA (up and down averaged) | 62.4 / 63.0 / 63.6 | 73.5 / 74.7 / 74.5 | 67.8 / 68.8 / 70.7 |
| Kvco over the window, GHz/V (lowest - highest of the four bands) | 1.15 - 1.80 | 1.06 - 1.51 | 1.15 - 1.95 |
| Td (Tref/2 plus detector and pump) | 2.037 ns | 2.052 | 2.029 |
| ring's control capacitance | 6.1-6.7 fF | 5.9-6.3 | 6.5-7.2 |

Phase margin is met at every corner; the bandwidth is met at tt and ss_hot and missed at
ff_cold by 0.69 MHz (4.6 % over 15 MHz), where the pump is 9 % stronger than at tt and the
ring's gain at N = 12 rises to 1.39 GHz/V at vhi.

**Cause.** The filter was sized for the plan's Icp = 80 uA and Kvco = 1.2 GHz/V at N = 16;
with the re-cut ring the loop gain Icp Kvco R1 / N spreads 2.2-fold over N = 12..18, the
window, the passive pairs and the corners, against the 2.5-fold window 6-15 MHz, and the
committed values sit high in it.

**What the model says would meet both rows at all three corners** (`python3 -m model.size`
on the three runs' loop parameters, every case at every corner judged, a grid of nine values
each of R1, the zero and the pole; the filter-only row from a finer grid of fifteen, by
`model.size.search` with points=15):

| choice | R1 | C1 | C2 | Icp | worst PM | bandwidth | worst margin to a limit |
|---|---|---|---|---|---|---|---|
| committed | 10.5 kohm | 9 pF | 0.22 pF | 63 uA (tt) | 56.7 deg | 7.08 - 15.69 MHz | -4.6 % |
| filter only | 9.65 kohm | 13.4 pF | 0.28 pF | as committed | 57.3 deg | 6.45 - 14.38 MHz | 4.1 % |
| pump halved | 19.3 kohm | 7.5 pF | 0.14 pF | 31.5 uA (tt) | 57.6 deg | 6.44 - 14.39 MHz | 4.1 % |

The filter-only choice lowers R1 by 8 % (the bandwidth's top end comes down) and raises C1
(the zero moves down to 1.2 MHz, which keeps the margin as the crossover falls). It leaves
about 4 % to the nearest limit: the loop's gain spread is close to the window's own. More room
needs a narrower spread: Icp x R1 held over the corners (the plan's +-15 %, R6), or the ring's
gain at N = 12 and N = 18 brought together (the bands' Kvco differs 1.5-fold at tt).
