# loop: the whole IP had no operating point

- What failed: (1) the whole transistor IP's operating point did not converge at any corner
  (gmin and source stepping failed after minutes); (2) once the dividers and buffers were stood
  in for, it converged at tt but failed again at ff_cold; (3) started from `uic` alone, the ring
  ran from a vreg and a ladder that were still at 0 V (the ladder's 30 pF top node takes about
  2 us to charge from 10 uA).
- Causes: divn's TSPC nodes float while its clock is stopped and the level shifters of divn and
  outbuf are bistable, so the whole IP has no unique DC solution; at ff_cold the detector's
  latches alone stop Newton's method in the large deck (they converge on their own).
- Fix (benches/lib/topdeck.tcl, fcpll::dc_start): the operating point of the IP with dividers,
  buffers and detector stood in for by resistors, plus one of the detector alone in its cleared
  state; the transient starts from `uic` with every node of those two points set and the ring's
  nodes in its clamp pattern. vreg, the ladder, the bias loops and the pump start where they run.

## Still open at ff_cold (CI run of this landing)

- At ff_cold the operating point of the whole IP (dividers, buffers and detector stood in for)
  failed for band 17 at vctrl 0.35 V, both with the ring enabled and with it disabled (the
  fallback), so the loop bench stops there and its rows are not measured at ff_cold.
- What the log shows: "singular matrix" on the internal nodes (#di, #t) of the MOS capacitors
  that load the ring's nodes and the bias block's gates, then source stepping fails with the
  trouble reported at vdd.
- Next step (not tried yet): load the ring's nodes with ideal capacitors ({C*cfac}, which the
  specification allows) instead of MOS capacitors with drain, source and bulk tied, or give those
  devices a defined drain; then the same for the bias block's filter capacitors.
