# ldo: first OTA had no headroom and no DC path at the gate

What failed: the first one-stage OTA (lvt input pair, 4-fin PMOS mirror, a small diode at the
gate node) left vreg at 0.64 V against vref 0.55 V; PSRR at DC was -0.7 dB (no regulation).

Cause: the PMOS diode needed vsg 0.41 V, which put the diode-side drain (0.29 V) 26 mV above
the tail node: the input device sat in triode. With a 1:1 mirror the gate-side diode carried
no current at balance, so the gate had no defined level.

Fix: rvt input pair (tail near 0.15-0.2 V), lvt loads at the pair's current density, mirror
ratio 7/8 so the gate diode (a replica of the pass device) carries 1/8 of the branch current
and defines the gate at VDD - vsg(pass). DC rejection then 34 dB, 50 MHz 34-36 dB at tt.
