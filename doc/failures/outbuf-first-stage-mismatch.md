# outbuf: the buffers' mismatch sets the quadrature error

What failed: the quadrature row (at most 3 deg at 3 sigma). With the buffer's first stage
AC-coupled and self-biased (design review R14), the quadrature bench over the 30 named seeds
(schematic, `signoff sim signoff/fcpll.toml quadrature --corner C`) gives:

| corner | 4.0 GHz | 4.5 GHz | without mismatch (worst) |
|---|---|---|---|
| tt | 3.86 deg | 4.23 deg | 0.17 deg |
| ss_hot | 4.09 deg | 4.19 deg | 0.20 deg |
| ff_cold | 3.71 deg | 3.91 deg | 0.10 deg |

Under mismatch the ring's own spacings (at its nodes) stay within about 0.5 deg of 90: the
spread comes from the buffers' delays, about 1 ps apart from buffer to buffer in a seed.

Cause: rerunning one seed (41, 4.5 GHz, tt) with delvtrand kept on one group of the buffer's
devices at a time puts most of it in the first stage, the one device pair that the ring node
drives. Its offset and drive set when the stage's output crosses, and its gate area is what
the ring node carries.

Attempts, each at tt with the first 4 named seeds (schematic):

| first stage | ring load | delay | 3 sigma, 4.0 / 4.5 GHz | duty |
|---|---|---|---|---|
| 2+2 rvt, DC-coupled (before R14) | 2+2 gate | divider bench drive: 51 ps | 12.6 / 13.8 deg | 41.9-42.4 % without mismatch |
| 2+2 rvt, AC-coupled, self-biased | 2 fF in series with 2+2 | 52.7 ps | 8.8 / 8.5 deg | 48.4-50.5 % |
| 2+2 slvt, AC-coupled, self-biased (kept) | as above | 31.9 ps | 3.9 / 5.0 deg | 49.0-50.5 % |
| 2+2 slvt, AC-coupled, bias from a 4+4 replica | as above | 36-37 ps | - / 10.5 deg | 46.7-49.7 % |
| 2+2 slvt, DC-coupled | 2+2 gate | 39.2 ps | 5.5 / 5.8 deg | from 45.3 % |
| 4+4 slvt, AC-coupled with 4 fF, self-biased | about twice | 28.9 ps | 3.1 / 4.0 deg | from 47.7 % |

The rvt first stage runs near threshold on the ring's 0.08-0.44 V swing, so its drive moves
by a large fraction for one sigma of Vt; slvt cut the spread by about two. The replica adds its
own mismatch, and its nominal run showed 2.3 deg between the p and n sides, which was not
looked into. In the 4+4 run the nominal error was 2.4 deg because the larger RC had not
settled by the end of the 3 ns start (the bench starts the coupling nodes from 0 V); its seed
figures are therefore rough.

Next step: the offset of the first stage falls only with its gate area, which is its load on
the ring node (0.4 fF today against about 290 fF of node capacitance, the same on every node
through the dummies). The kept design holds the load at today's; meeting 3 deg needs a larger
first stage accepted as ring load (with the bias start set so that it settles within the
nominal run), or a trim, which the row excludes.

## Second attempt: a larger first stage, accepted as ring load

The first stage's offset falls as sigvt/sqrt(nfin), and its second stage's offset reaches the
output divided by the first stage's gain. You scale the coupling capacitor with the first
stage's gate (so the divider still passes about 95 % of the ring's swing to g) and Rb down by
the same factor (so RC stays 0.6 ns and the bias settles as before). The ring node carries
about 290 fF; every one of the eight nodes carries one buffer (four outputs, four dummies), so
the added load slows the ring evenly and does not skew it.

Each at tt with the first 4 named seeds (schematic, quadrature bench with
FCPLL_QUAD_SEEDS=4, 2.6 core-minutes each):

| first stage | second stage | Cc, Rb | 3 sigma, 4.0 / 4.5 GHz | nominal | duty | band 31 at 0.35 V |
|---|---|---|---|---|---|---|
| 2+2 slvt (before) | 4+4 rvt | 2 fF, 250 k | 3.9 / 5.0 deg | 0.17 deg | 49.0-50.5 % | 2.1804 GHz (search deck rerun) |
| 8+8 slvt | 4+4 rvt | 8 fF, 62.5 k | 2.14 / 2.07 deg | 0.18 deg | 48.7-49.9 % | 2.1756 GHz |
| 12+12 slvt (kept) | 6+6 rvt | 12 fF, 42 k | 1.62 / 1.80 deg | 0.22 deg | 49.7-50.7 % | 2.1725 GHz |

The kept design over the 30 named seeds (`signoff sim signoff/fcpll.toml quadrature --corner
C`, schematic):

| corner | 4.0 GHz | 4.5 GHz | nominal (worst) | duty | core-minutes |
|---|---|---|---|---|---|
| tt | 2.22 deg | 2.55 deg | 0.20 deg | 49.5-50.7 % | 11.38 |
| ss_hot | 2.09 deg | 2.29 deg | 0.21 deg | 50.8-52.1 % | 10.19 |
| ff_cold | 1.95 deg | 2.15 deg | 0.13 deg | 49.2-50.3 % | 12.44 |

A first tt run, with the bench's search runs at 1.6 ns (the 0.8 ns window it saved held band
31's two edges at tt), gave 2.23 / 2.51 deg in 8.97 core-minutes. ss_hot failed there: band 31
at 1.67 GHz showed one edge. The bench's search runs are now 2.0 ns with their last 1.2 ns
saved (the old 1.4 ns held two edges at tt by 2 ps only, and the heavier buffer pushed the
second one out); all three rows above come from that bench.

What the larger stage costs (tt):
- ring frequency at vctrl 0.35 V: band 0 5.9742 -> 5.9411 GHz (-0.55 %), band 31 2.1804 ->
  2.1725 GHz (-0.36 %), the bench's search decks with the old and new cells;
- the buffer alone (the divider bench's buffer decks at tt: 4.5 GHz, 0..0.55 V drive, into
  16+16 fins): delay 32.8 -> 20.7 ps, duty 49.85 -> 50.11 %, VDD -/+20 mV: rise 0.32 -> 0.18
  ps, fall -0.64 -> -0.72 ps (budget 0.8 ps pp), power 26 -> 91 uW a buffer, about 0.7 mW for the
  eight (budget 1.5 mW): the first stage sits at its trip point, so its through current
  grows with its fins.

Open: the duty's spread over corners grew. Without mismatch it is 51.3 % at ss_hot, 50.2 % at
tt, 49.8 % at ff_cold (4.0 GHz); over the seeds 49.2-52.1 %, against 49.2-50.8 % before. A
second stage of 4+4 behind the 12+12 first stage (first 4 seeds) moves every corner down by
about 1 %, so it only moves the window:

| corner | 3 sigma, 4.0 / 4.5 GHz | duty without mismatch | duty over the seeds |
|---|---|---|---|
| ss_hot | 2.10 / 2.32 deg | 50.2-50.4 % | 49.9-51.0 % |
| tt | 2.07 / 2.03 deg | 49.1-49.4 % | 48.7-49.8 % |

Next step: find which stage's rise/fall balance moves with the corner (the shifter on VDD,
rvt, against the slvt first stage on vreg) and balance it there; or leave the duty to the
duty-cycle corrector that the specification, section 1, places ahead of the clock driver
later.


## With the re-cut ring (quadrature at ss_hot)

The quadrature bench with the re-cut ring and the ideal-capacitor bank (`signoff sim
signoff/fcpll.toml quadrature --corner C`, 30 seeds, schematic): 2.26 deg tt, 3.29 ss_hot (missed),
2.11 ff_cold. Mismatch on one block at a time (15 seeds, ss_hot, on a copy of the bench): ring
alone 1.99 deg, bank alone 1.62, buffers alone 3.35, so the buffers carry it. First stage at
24+24 fins (Cc 24 fF, Rb 21 k): 3.09 deg at ss_hot, so the later stages (I2 and the rvt level
restorer, slow at ss_hot) carry most of it. With I2, the shifter and the output stage doubled
as well: 2.02 deg tt, 2.72 ss_hot, 1.47 ff_cold (duty 49.2-52.6 %). That is the committed
buffer; the ring's frequency and the tuning bench's range with it are not yet run.

The doubled output stage (16+16 fins on VDD) stopped the whole-ring transients at ff_cold in the
clean-clone CI of b12f252: the tuning bench (band 0 at 0.50 V, 0 C), the supply bench's curve,
the loop bench's oscillator run and the model bench's frequency scan, each with "timestep too
small" at vdd (its 0.1 ohm and 10 pF). The same tuning deck by hand with the buffer's earlier
netlist ran, with the output stage alone back at 8+8 fins ran too, and with the stages on vreg
doubled alone ran. The output stage is back at 8+8 fins; the first stage (24+24), I2 (12+12) and
the shifter stay doubled. Quadrature bench with it (`signoff sim signoff/fcpll.toml quadrature --corner C`, 30 seeds,
schematic): 1.90 deg tt, 2.70 ss_hot, 1.39 ff_cold; duty 49.5-52.5 %. Three bands of the
tuning bench at ff_cold, 0 C (bands 0-2, both window ends) ran through with it by hand; the
whole benches at ff_cold with it are not run yet.
