# pfd: reset pulse 54 ps

**What failed.** With the output latch added, the reset pulse (both up and dn high at zero
offset) was 54 ps at tt, against about 30 ps (design review R9 counts on about 30 ps for the
pump's random mismatch share).

**Cause.** Reset was NOR(NOT q_ref, NOT q_fb) then NOR(rst, enb): two gates plus an inverter
before clrb; the q node was a 3-fin NAND2 driving the output inverter, the transmission
gate, the reset gate and qb (13 ps per edge); clrb drove eight gates from a 6-fin NOR.

**Fix.** One AOI21 gate, clrb = NOT((q_ref AND q_fb) OR enb), 12-fin series pull-down; the q
NAND2 at 6/8 fins, qb 4/6, g2 4/6. Reset pulse 26 ps at tt (22 ps ff_cold, 34 ps ss_hot).
