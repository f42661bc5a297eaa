# Start-up: vreg steps when the ring's load arrives at en_ring

## What failed

The start-up bench (startup_ok) read 0 at every corner. vreg settled within 1 % of its own
value with the ring disabled, but sat 2.4 / 3.3 / 2.3 % (tt / ss_hot / ff_cold) above its
value with the ring running, so it was not within 1 % of its final value at en_ring. The
ring's period at cycle 5 then followed vreg down, 0.83 / 1.24 / 0.55 % off its settled value
(signoff sim, tt on c6c06a2, ss_hot and ff_cold on d0b09bf; tt again on 6be2110 with the same
figures).

## Cause

en_ring switched on the whole of ringbias at once. A development deck of the start-up bench's
second run with an ammeter on every block's vreg pin (tt, on 6be2110) showed the regulator's
load going from 1.13 mA to 5.43 mA within 2 ns of en_ring:

| vreg load (tt) | ring disabled | 2-12 ns after en_ring |
|---|---|---|
| heads into vtop | 0.10 mA | 2.72 mA |
| ringbias's own bias, start drive and bypass | 0.13 mA | 2.43 mA |
| output buffers (crowbar at the floating nodes while disabled) | 0.84 mA | 0.27 mA |
| whole regulator output | 1.13 mA | 5.43 mA |

vreg fell 13.2 mV for that 4.3 mA, about 3 ohm of output resistance, with a time constant of
about 2.5 ns. Of the step, about 2 mA came from the start drive, which stays on for 30 ns
after en_ring, and which was then needed only because the bias had been off.

## Fix

The bias and both heads now run whenever vreg is up. en_ring only steers the heads' current:
a PMOS switch for each head (Nstf 12288 fins, Nstc 4096) passes it into vtop while the ring
runs, and an NMOS dummy load for each head (Ndmf 80 fins, Ndmc 20) takes it to vss while the
ring is disabled. Each dummy holds its head's drain near vtop's running level, so the head's
current is within 0.2 mA of its running value at every corner and over the vctrl window (DC
runs of ringbias alone, vtop held at its running level). The ring's own enable, its clamps and
its foot are unchanged, and vtop floats while disabled as before.

Two more changes follow from the bias running before en_ring:

- The start drive's delay e1 is taken from vreg, not from en_ring. It follows the slow
  vreg of the IP's own start, so the drive never turns on there. At a `uic` start with vreg
  already up (the whole-IP benches) it still runs for its 30 ns.
- Nps, the control branch's share into the reference, is on only while the start drive is.
  While it was on until the bypass opened (40 ns after en_ring), the fixed head ran 2.1 % above
  its running current and then drifted down through the 8 us filter (ringbias alone, tt: 2.746
  against 2.687 mA). Now zh is at its running level by en_ring.

The switches sit in series with the heads while the ring runs. Their drop is 2-3 mV, which
lowers the heads' current by 0.14 % at vtop 0.30-0.40 V and by 0.5 % at 0.475 V (ringbias
alone, ss, 0 C, vctrl 0.5 V), since the heads run close to their headroom where vtop is high.
That costs range_high at ss_hot, 0 C. Larger switches drop less but load vtop and vhf with
their channel, which slows the ring's start, and the tuning bench reads its third period
after a start. The tuning bench at ss_hot, 0 C, by hand on the merged ring (P 580 / N 400),
bands 0, 1 and 31 only (FCPLL_TUNING_CODES), schematic:

| heads' switches | range_high (GHz) | third periods against settled runs (%) |
|---|---|---|
| none (the heads straight into vtop, the ringbias of 6be2110) | 4.5292 | 0.90 |
| 12288 + 4096 fins (taken) | 4.5134 | 0.90 |
| 24576 + 8192 fins | 4.4779 | 2.69 |
| 49152 + 16384 fins | 4.3264 | 9.89 |

The whole tuning bench gave 4.4992 GHz with 12288 + 4096 fins on the stages before the merge
(signoff sim on 5630838, against 4.522 GHz before the change) and 4.3264 GHz with 49152 +
16384 fins on the merged ring (signoff sim on 9aefc79), so the four-times switch of cb979c8
was taken out again.

The switches' noise is below 0.01 % of the heads' current noise at 1 and 10 MHz (head-noise
bench, tt), because each switch is in series with a current source. The dummies are off while
the ring runs and add only their leakage. While the ring is disabled the dummy loads burn the
heads' current, about 2.4-3.6 mA over the corners at vpre (1.7-2.5 mW from VDD). In lock the same devices conduct as before, so the power row is not
expected to move (the loop bench, which measures it, was not run on this change).

A first cut with a diode-connected dummy and one switch under it matched the running current
within 17 uA at tt, but the regulator bench's operating point with the ring enabled then failed
at tt in every one of its fallbacks (signoff sim on 87ec5df). Newton's path there is fragile:
in a development deck of that operating point a netlist with no dummy at all failed the same
way, and the tree before the change converged only through dynamic gmin stepping. With one
NMOS a head, gated by the steering signal, the point converged at tt, ss_hot and ff_cold in
that deck, and the bench ran through at tt.

## Runs after the fix

Figures below are schematic. The results are listed by run.

| run | vreg error at en_ring (%) | period error, cycles 5-12 (%) | first edge (ns) | stages latched | startup_ok |
|---|---|---|---|---|---|
| tt, signoff sim on 455ee59 (one switch, diode dummy) | 0.25 | 0.25 | 0.59 | 0 | 1 |
| ss_hot, signoff sim on 455ee59 | 0.45 | 0.22 | 0.72 | 0 | 1 |
| ff_cold, signoff sim on 87ec5df (a switch a head) | 0.22 | 0.21 | 0.48 | 0 | 1 |
| tt, signoff sim on a6bf10d (a dummy NMOS a head, Nps with the start drive) | 0.35 | 0.34 | 0.61 | 0 | 1 |
| ss_hot, signoff sim on a6bf10d | 0.54 | 0.37 | 0.03 | 0 | 1 |
| ff_cold, signoff sim on a6bf10d | 0.32 | 0.37 | 0.50 | 0 | 1 |

On a6bf10d vreg now rises slightly at en_ring (+1.9 mV at tt), since the output buffers'
crowbar current at the disabled ring's mid-level nodes (about 0.6 mA at tt) stops once the ring
swings. At ss_hot stage 0 sat with no differential while disabled, so the first zero crossing
of p0 - n0 came 27 ps after en_ring (doc/failures/ring-common-mode-latch.md).

Other rows, schematic:

- Regulator bench, tt, signoff sim on a6bf10d: 38.58 dB at 50 MHz (worst of ten seeds; 39.1
  nominal) and 38.57 dB line rejection, the same as the tree before the change (38.58 and 38.57
  dB, the same bench on 6be2110). On 87ec5df (diode dummy) its operating point failed.
- Tuning bench, tt, 0 / 100 C, signoff sim on 87ec5df with a6bf10d's Nps gate (the dummy loads
  are off while the ring runs): range 1.318-4.884 / 1.447-5.065 GHz, band overlap 46.5 / 40.7 %,
  kvco_ratio 1.038 / 1.065, Kvco 1.78 / 1.50 GHz/V, band_step 0.164 / 0.180 V (0.164 / 0.179 V
  before, pending).
- Head-noise bench, tt, by hand on 87ec5df: the heads' current noise 0.0756 nA/sqrt(Hz) at
  1 MHz (0.0758 on 6be2110), df/dI 865.6 GHz/A (874.9), the ring at 3.931 GHz (3.934) at vctrl
  0.35 V in band 3.

