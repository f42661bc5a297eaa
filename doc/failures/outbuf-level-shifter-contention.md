# outbuf: plain cross-coupled level shifter on a knife edge

What failed: the first level restorer was a plain cross-coupled pair (NMOS pull-downs
driven from vreg, cross-coupled PMOS on VDD). At tt it worked with a 3-fin B pull-up
(delays 60.5/64.0 ps, 3.5 ps rise/fall mismatch), but growing that PMOS to 4 fins to
balance the edges nearly broke it: rise delay 114 ps, duty 26 %.

Cause: the NMOS pulling B low has only vreg (0.55 V) on its gate and fights a PMOS with the
full VDD (0.70 V) on its gate; the ratio that flips the latch sits close to the sizes that
balance the edges, so corners and mismatch would move the buffer across the cliff.

Fix: each side's pull-up is the cross-coupled PMOS in series with a PMOS gated by that
side's own input. While the input is at vreg the series PMOS has |Vgs| = VDD - vreg, nearly
off, so the pull-down wins without a fight; at rest one device of each series pair has its
gate at VDD, so nothing conducts. The B pull-up could then grow to 8 + 8 fins: delays
51.0/51.0 ps at tt, 57.7/58.3 ps at ss_hot, 45.6/45.5 ps at ff_cold, duty 50.0-50.3 %,
12.8 uW a buffer at tt. divn's restorer uses the same arrangement.
