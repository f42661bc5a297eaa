# Model: phase margin and bandwidth missed at tt (committed ring); met with the re-cut ring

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

## Second run: the re-cut ring (tt)

Model bench at tt on this branch (`signoff sim signoff/fcpll.toml model --corner tt`, the
re-cut ring, the committed filter and pump; model figures from schematic block runs):

| figure | value |
|---|---|
| worst phase margin | 60.2 deg (N = 12, vctrl 0.25 V, R and C x 1.2) |
| bandwidth, smallest / largest | 7.08 MHz (N = 12, 0.45 V, R x 0.8, C x 1.2) / 13.27 MHz (N = 12, 0.25 V, R x 1.2, C x 0.8) |
| Icp at vlo / vpre / vhi | 62.4 / 63.0 / 63.6 uA (up and down averaged; up 63.7 to 58.2, down 61.2 to 69.0) |
| Kvco over vlo / vpre / vhi | N = 12, band 9: 1.23 / 1.19 / 1.15 GHz/V; N = 18, band 1: 1.57 / 1.68 / 1.80 GHz/V |
| Td | 2.037 ns (Tref/2 plus 37 ps of detector and pump) |
| ring's control capacitance | 6.1-6.7 fF |

Both rows are met at tt with the committed R1 = 10.5 kohm, C1 = 9 pF, C2 = 0.22 pF and the
pump's 63 uA: the worst margin to a limit is 9.4 % (the phase margin's 60.2 against 55).
`python3 -m model.size` on this run's loop parameters (a grid over R1, the zero and the pole,
every case judged) finds R1 = 9.65 kohm, C1 = 9.5 pF, C2 = 0.14 pF at the same pump (61.3 deg,
6.63-12.48 MHz, worst margin 10.4 %): no change is needed at tt. Halving Icp to 31.5 uA would
need R1 = 19.3 kohm, C1 = 4.8 pF, C2 = 66 fF for the same margins. The ss_hot and ff_cold runs
follow below when they are done.
