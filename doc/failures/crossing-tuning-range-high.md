# tuning: the range stops at 4.13 GHz with fast devices and R and C x1.2

What failed: the tuning bench at fast devices with R and C x1.2 (`signoff sim ... tuning
--corner ff_cold --at rfac=1.2 --at cfac=1.2`, make crossings on commit 28eff2a, the tree with
the ring's steered heads, schematic) prints fmax_ghz = 4.1074 at 0 C and 4.3722 at 100 C
against the specification's 4.5 GHz (range_high, default trim code); on the ring before the
steered heads (10b2855) it read 4.1269 and 4.3966. band_step is 0.179 / 0.195 V (project row
0.15 V, missed at the corners too). range_low, band_overlap and kvco_ratio hold (0.99 / 1.11
GHz, 41.3 / 36.0 %, 1.15 / 1.21). At slow devices and 0 C, where R and C are
also x1.2, the same sweep reads 4.529 GHz; the corners' best was 5.71 GHz (clean-clone CI of
f8ff97f, before the ring's re-design).

Cause: vreg is low. At trim code 4 the bias block's vref is 0.502 V at 0 C and 0.485 V at 100 C
at this crossing (the design failure note on the bias block's drift at the crossings), so the
chain's operating point puts vreg at 0.493 and 0.487 V, where ss_hot's vref is 0.566 V. The
ring's gain to vreg in the fastest band is 7.30 GHz/V at 0 C and 4.46 GHz/V at 100 C
(kvreg_ghz_per_v, same runs). As a linear estimate from those gains, vref at ff_cold's own level
(0.543 V at 0 C, 0.544 V at 100 C) would give about 4.41 GHz at 0 C and 4.64 GHz at 100 C, so
the bias block's level is most of the shortfall, and at 0 C the ring's larger capacitance with
the resistor-set head currents is the rest. These are estimates and were not run.

Not mended: the default trim code is the specification's reading of the range row, and at
this crossing the trim's top code reaches only 0.539 V (pump bench, 10b2855). A reference
whose level holds against the passives' spread is the mend of the bias block's drift, which is
not a small change. Listed under the pending row `crossings`.
