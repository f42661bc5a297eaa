# Bias and regulator benches: no operating point at tt on the merged tree

**What failed.** The clean-clone CI of 23a4a98 was the first run that had both the pump's
resistor-defined reference (bias block) and the regulator's vref and tail filters. In it,
two benches stopped at tt with "timestep too small" while ngspice looked for the
operating point:
- the bias bench, at 0 C only (singular at the gates of the bias block's MOS capacitors,
  Ncp1 and Ncp2);
- the regulator bench, at ripple_s0, with the ring running and then with it disabled.

Each change had run the regulator bench at tt on its own branch, but no run had the two
together. ss_hot and ff_cold converged. So vref_drift had no value in that CI, and the
regulator's stretch rows were not measured at tt.

**Cause.** Newton does not converge from 0 V on this chain at tt. The filters add slow
nodes, and the pump reference adds a third amplifier loop. The failure is chaotic: adding
two 0.15 fF wire loads to the ldo moved it from ripple_s0 to the bench's nominal operating
point. The bias bench at 0 C converges with a 1e10 shunt, and vref moves by 9 uV at 25 C
with it.

**Fix (benches).**
- The bias bench runs with a 1e12 shunt first, then 1e10, and prints the shunt it used
  (op_rshunt_ohm). At tt it now gives vref_drift 0.12 %.
- When the regulator bench's chain does not converge, it first runs the regulator alone
  on 70 ohm (which converges), then starts the chain from that point with the ring running
  (.nodeset). Only if that fails too does it start with the ring disabled and a 1e10 shunt.
  By hand on the tt nominal deck, the .nodeset start converged in 0.6 s: vreg 0.5493 V,
  vref 0.5503 V.

**Design side, open.** The ring has a stable non-oscillating common-mode state
(ring-common-mode-latch.md). The chain's operating point should be made robust in the
netlists themselves, not only in the benches: for example, a defined state on the bias
block's MOS-capacitor gates when disabled, and the ring's enable clamps.
