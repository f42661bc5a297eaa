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

## Met again at ff_cold and at ss_hot, 0 C (CI runs)

- What failed: at ff_cold the operating point of the whole IP (dividers, buffers and detector
  stood in for) failed for band 17 at vctrl 0.35 V, both with the ring enabled and disabled, so
  the loop bench stopped there. In the next CI run the tuning chain's operating point failed the
  same way at ss_hot, 0 C (band 13, vctrl 0.50 V), with and without the band before's .nodeset.
- Cause: "singular matrix" on the internal nodes (#di, #t) of the MOS capacitors that load the
  ring's nodes and the bias block's gates. Their drain, source and bulk are tied, so only the
  gate is in a DC path and the model's internal nodes are left to its own tiny conductances;
  gmin and source stepping then fail, and ngspice names vdd as the trouble.
- Fix (benches/lib/common.tcl, fcpll::op_end, used by every operating-point deck of the
  benches): `.option rshunt=1e12`, 1e-12 S from every node to ground, orders below any leakage in
  the IP. The two failing decks, rerun by hand with it: each converges in about 1 s (before: 53 s
  and a failure). The ideal-capacitor loads first thought of were not needed; the MOS loads stay,
  as their growth at ff is what keeps the range (blocks/ring.sp).

With the MOS-unit band bank (its units add internal device nodes) the start's operating point
at ff_cold failed again in the loop and supply benches (band 11 and band 0, ring enabled, from
the neighbouring band's point, and ring disabled: all three): singular matrices at the ring's
and the bank's internal nodes. The same deck with rshunt 1e10 in place of 1e12 solved in 1.7 s
(1e9 and 1e8 too); op_end now carries 1e10 (50 pA at 0.5 V).
