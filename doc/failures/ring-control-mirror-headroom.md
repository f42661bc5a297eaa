# ring: vctrl through a current mirror ran out of headroom

**What failed.** The first cut tuned the ring through a mirror: vctrl on a degenerated NMOS
(slvt, source resistor) into a PMOS diode on vreg, mirrored into the stages' head and foot.
Frequency stopped rising above vctrl of about 0.35 V (tt: +10 % from 0.2 to 0.3 V, +2 % from
0.4 to 0.5 V): Kvco/f0 fell from 0.4 to under 0.1 /V across the window.

**Cause.** On a 0.55 V vreg the branch has no room: at 0.5 V the degeneration resistor carries
the source to about 0.3 V, while the PMOS diode holds the drain at about 0.3 V, so the vctrl
device enters triode and the branch current saturates.

**Fix.** No mirror: vctrl drives a 2-stack of slvt NMOS fins in the ring's foot directly
(beside a fixed 2-stack foot), running in triode, where the conductance grows nearly linearly
with vctrl - Vt; the stack is the degeneration. Kvco/f0 0.27-0.33 /V over the window at
every corner.
