# bias/ladder: vref rose with temperature (design review, second reading)

What failed: a constant-gm current times a resistor is PTAT (weak inversion: n Vt ln8 / R),
so I x R_ladder rises 37 % from 0 to 100 C and takes vref above the supply at 100 C. The
first regulated version (top = 1.44 V(a)) still rose 3 % (tt) to 5 % (ss) over 0-100 C.

Cause: V(a), a Vgs at a PTAT current, is not flat: its threshold term falls with temperature
but the ln(I) term rises.

Fix: return the divider's lower resistor to nr (= I Rb, PTAT) instead of vss:
V(top) = 1.6 V(a) - 0.6 V(nr), a CTAT-minus-PTAT balance. vref (code 4, through the ladder,
VDD 0.70 V, rfac 1) at 0/25/100 C: TT 0.5512/0.5509/0.5500, SS 0.5934/0.5963/0.6035,
FF 0.5188/0.5162/0.5086 V (within +-1 % at every process). Not fixed: the process spread of
V(a) (SS +8 %, FF -6 %), which the 8-step trim covers (code 1 at ss_hot, 4 at ff_cold).
