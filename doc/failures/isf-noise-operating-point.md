# isf (impulse sensitivity run): no operating point for the node-noise deck

**What failed.** The .noise deck holds the eight ring nodes at a bias point's voltages with
sources and solves the rest of the ring, bank and loads. Its operating point failed: gmin
stepping, source stepping and the transient start all stopped, with singular-matrix warnings
on the internal nodes (#di, #t) of the ring's MOS load capacitors. Inside the model bench at tt
the ring's impulse sensitivity then printed nothing.

**Attempt 1.** Taken as those capacitors' internal nodes having no DC path of their own, the
deck got `.option rshunt=1e9` (1 nS on every node). It still failed at tt in the model bench.

**Attempt 2, with the re-cut ring (tt).** The same failure. Cut down by hand, one part at a
time, on the deck of bias point 0 (band 3, vreg 0.550 V): with the divider tap and without it
the operating point failed; with the output buffers left out it converged at once (0.5 s),
both with the eight nodes held and with the ring free; with the buffers' pre-drivers (coupling
capacitor, bias resistor and the two inverters on vreg, their own lines) it converged too
(source stepping, 2 s). The KLU solver made no difference.

**Cause.** The buffer's level restorer on VDD is a cross-coupled pair behind two inverters
that its own bias resistor holds at their trip point: at DC it sits at a metastable point of a
latch, and Newton finds no unique solution there. The singular-matrix warnings on the ring's
capacitors were where the stepping gave up, not the cause.

**Fix.** The node-noise deck loads each ring node with the buffer's pre-drivers, taken from
the buffer's netlist (benches/lib/isf.tcl, fcpll::isf_outbuf_pre), and keeps the divider tap.
The ring node meets the buffer only through its 12 fF coupling capacitor, and the restorer sits
two inverting stages behind it. The kicked transients keep the whole buffers and the clock
driver's inputs. Run: benches/isf.tcl by hand at tt with signoff's header (band 3, 120 steps a
cycle): the deck solved all eight bias points in 10 s of analysis; node capacitance
0.42-0.48 pF.
