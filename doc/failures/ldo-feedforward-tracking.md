# ldo: feed-forward transconductor with its gate on vref did not hold over the corners

What failed: the first feed-forward transconductor (a pass-device slice with its gate on the
quiet vref, vsg = VDD - vref) nulled the ripple at one corner only: best sizes were 8-14 fins
at tt, 20 at ss_hot and under 8 at ff_cold; with the gate on vreg the loop had a second
stable state (vreg 0.15 V, gate pulled to VDD) at ff_cold.

Cause: vsg = VDD - vref is the pass device's vds: 115 mV at ss_hot, 185 mV at ff_cold, so the
slice runs in weak inversion and its current (hence gm) moves by 5x over the corners, while
the pass device needs gds/gm about 0.05-0.1 of over-tracking everywhere. On vreg the slice
turned into positive feedback when vreg was low.

Fix: gate on the OTA's tail node (vss referenced, quiet, vsg about 0.55 V): the slice's gm
varies far less; one slvt fin gives 37-43 dB at 50 MHz with a resistive load at all three
corners. Not met: 47 dB at ss_hot. The needed over-tracking still differs by corner (gds/gm
of the pass rises as its vds falls); a replica that measures gds (see ldo-replica-loop.md) is
the next step.
