# Ring: rise slower than fall (Gamma_dc not small)

The model bench printed Gamma_dc/Gamma_rms of 0.47-0.55 over the corners (R25), so the heads'
and stages' flicker upconverts with (Gamma_dc/Gamma_rms)^2 of about 0.28. The review's run at
tt (band 3, vreg 0.55 V) saw a 20-80 % rise of 26.0 ps on p0 against a fall of 20.6 ps.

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
| 580 / 400 | 4.142 | 0.075-0.371 | 22.36 | 22.11 |

## Not measured

gamma_dc_ratio itself: the model bench does not run on this ring (its pump deck's operating
point with three disabled rings does not converge: doc/failures/ring-bias-noise.md), so whether
equal edges bring Gamma_dc/Gamma_rms to 0.2 is not known. The quadrature bench's figure is below.

## Benches

Tuning bench at ss_hot (`signoff sim signoff/fcpll.toml tuning --corner ss_hot`, schematic, the
kept pairs on 653308b): 0 C fmin 1.015 GHz, fmax 4.529, overlap 30.2 %, band_step 0.213 V,
kvco_ratio 1.016, Kvco 1.626 GHz/V, Kvreg 5.84 GHz/V, 7.86 core-minutes; 100 C fmin 1.089,
fmax 4.614, overlap 23.3 %, band_step 0.232 V, kvco_ratio 1.045, Kvco 1.442, Kvreg 3.69,
4.27 core-minutes. Against the filtered-head ring with P = N pairs (42ce4e1): range_high
4.529 against 4.522 GHz, band_step 0.232 against 0.237 V. The tuning bench at tt and ff_cold
was not rerun on the new pairs.

Quadrature bench at tt (`signoff sim signoff/fcpll.toml quadrature --corner tt`, schematic, 30
seeds, on d510b3c; its statistics are being changed elsewhere): 2.277 deg at 3 sigma (2.115 on
42ce4e1 with P = N pairs), nominal error 0.428 deg (0.348), duty 49.90-51.15 %, 11.97
core-minutes. It was not run at ss_hot or ff_cold.

## Where it stands

The 580 / 400 pairs are not in blocks/ring.sp: the design keeps 480 / 480 until the model,
quadrature, tuning and loop benches have run on the balanced pairs at every corner, since
range_high at ss_hot, 0 C is thin (4.529 GHz with them, 4.522 without). The model bench on the
kept ring prints the edges and gamma_dc_ratio at each corner (pending, ring_edge_symmetry).
