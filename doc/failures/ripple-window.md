# Ripple sweep: a window of supply-induced jitter below the loop's bandwidth

**What failed.** The design review of the plan (R4) asks that no corner of the ladder or the
regulator open a window below the loop's bandwidth where 20 mV of VDD ripple gives more than
4 ps pp. The ripple sweep (`make ripple`, doc/ripple.md; schematic sensitivities, the loop's
model, every path summed in magnitude) opens one at every corner: 5.97 ps pp at tt, 8.85 at
ss_hot and 6.12 at ff_cold, each near 4-6 MHz, with bandwidths of 8.0-8.3 MHz. The
specification's row at 50 MHz still holds (supply bench).

**Cause.** Below about 20 MHz the regulator passes VDD to vreg at a nearly flat -34 to -37 dB
(AC, worst seed), so 20 mV leaves about 0.3 mV on vreg at every frequency. With the ring's
settled gain from vreg of 1.5-1.7 GHz/V that is about 0.5 MHz of frequency deviation, whose
open-loop TIE grows as 1/f (19-27 ps pp at 2 MHz); the loop's 1/(1+G) only falls well below 1
under about 3 MHz, so between about 2 and 10 MHz the product exceeds 4 ps. At ss_hot the
ladder's own vref follows VDD at -22 to -24 dB up to about 0.6 MHz (its RC corner near 1.5
MHz, against R4's 150 kHz), and vreg with it (-22 dB at 0.1 MHz), so the jitter there stays
near 4 ps down to 0.1 MHz. At ss_hot the regulator is also not linear for 20 mV (its 2 MHz
transient carries 32 % more ripple than the AC run: doc/failures/ripple-checks.md), so the
window there is larger than the sweep says.
The buffers (0.1-0.2 ps per 10 mV of VDD) and dividers are small beside the ring's path.

**Fix.** None in this change, which adds the sweep only. The window closes with more of the
regulator's loop gain between 1 and 10 MHz (10 dB more rejection there would cut the peak about
threefold) and with the ladder's RC corner at or below 150 kHz as R4 asked.

**Runs.** `make ripple` on commit f4b6053 (benches/ripple.tcl at tt, ss_hot and ff_cold, one
after another), schematic; the table, the plot and each corner's measured gains are in
doc/ripple.md.
