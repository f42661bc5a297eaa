# pfd: up fell with ref (no output latch)

**What failed.** The first cut took up directly from the 7474 edge detector's set node g2
(g2 = NAND3(g1, ck, clrb)). In the pump bench, with ref leading fb by 1.5 ns, the current
into vctrl lasted only while ref was high (0.5 ns): Icp read 4.8 uA instead of 80 uA.

**Cause.** g2 is low only while ck is high; the 7474 holds its state in a separate output
latch, which had been dropped. Any phase error longer than ref's high time was lost.

**Fix.** Output latch q = NAND2(g2, qb), qb = NAND3(q, g3, clrb): set by g2, held through
ck's falling edge, cleared by clrb. Icp then read 80.1 uA at vctrl 0.35 V (tt).
