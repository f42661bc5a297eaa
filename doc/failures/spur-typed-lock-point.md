# Spur bench: vreg and band typed from another bench's runs

**What failed.** The spur bench ran the pump and detector on the ring at a vreg and band typed
for each corner ({0.550 V, band 3} at tt, {0.560, 1} at ss_hot, {0.544, 7} at ff_cold), copied
from loop bench runs and a hand band scan (design review of the corners, R22). A change to the
regulator, ladder, ring or bank would have left the spur and its Kvco at a stale lock point
with no check failing.

**Fix.** The bench finds both at its corner. vreg is the regulator's operating point at the
default trim (3'b100) with the ring and bank enabled at vpre as its load (fcpll::isf_op). The
band is the one nearest 4.0 GHz at vpre from a band scan of ring copies on that vreg, each with
its bank, the eight output buffers with the clock driver's inputs and the divider tap
(fcpll::isf_band, the controller's band search). The bench now needs the bias, ladder, ldo,
outbuf and div2 cells as well, so they are in its cell list.

**Run** (`signoff sim signoff/fcpll.toml spur --corner tt`, schematic, commit 1a90b43): vreg
0.5493 V, band 3 (4.018 GHz at vpre on the copies); ref_spur_dbc -87.94 dBc and
static_phase_error_3sigma_ps 2.21 ps, as with the typed values. The scan costs 28 s of CPU
(eight small runs), so the bench counted 8.68 core-minutes on a machine loaded by other runs.
