# bias: iref amplifier could not reach the gate voltage it needed

What failed: amplifier 2 first compared the divided iref node with V(nr) (I x Rb, 0.09 V)
through a PMOS pair: iref still moved 1.4 V/V with VDD.

Cause: with inputs at 0.09 V the pair's source (and the output's top) sat near 0.33 V; Nor
needed its gate at 0.4 V and more, so the output sat at its limit (no loop gain). A two-stage
version with an NMOS second stage mixed a VDD-referenced first-stage output with a
vss-referenced input and drifted 5-10 mV over VDD.

Fix: reference V(a) (0.40 V) on an slvt NMOS pair; a load of a 7/8 mirror plus a diode so the
output (pgo) follows VDD by itself and the input moves little; Nor sized (48 fins) so the
balanced gate voltage is what it needs.
