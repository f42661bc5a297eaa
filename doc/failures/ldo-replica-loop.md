# ldo: replica held at constant current by a local loop did not track the pass device

What failed: a 1/100 replica of the pass device with its drain held near vreg by a PMOS
cascode (gate one replica vsg below vreg) and its drain current forced by the OTA into the
gate node (so the pass current = 100 x a VDD-free current) gave 42 dB at 50 MHz at tt but
16-20 dB at DC at ss_hot, and the result moved 10 dB with small size changes.

Cause: two errors multiplied by the replica ratio k = 100: the gate node swings 1.2-1.4x the
VDD ripple (it must, to cancel gds), so the output conductance of the OTA's NMOS (vss
referenced) injects gds_n x 1.4 x vdd into the gate node, i.e. 100x that into the pass; and
the cascode's own DIBL moved the replica's drain by 0.3x VDD instead of vreg's 0.16x, so
replica and pass saw different vds. An NMOS cascode on the OTA had no headroom at ss_hot
(gate near 0.39 V).

Fix: kept the brief's structure (OTA output = pass gate, diode replica load, feed-forward
transconductor), which is corner-robust to 34-43 dB; the replica loop is left as the route to
more rejection once a lower-DIBL cascode (series stack) has headroom.
