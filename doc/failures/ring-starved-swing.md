# ring: oversized stages, heavily starved, swung only 0.25 V

**What failed.** Band 0 ran far too fast (17 GHz, then 12 GHz at tt), so the stages were
enlarged until their own capacitance brought it near 8 GHz (960-fin inverters). The ring
then swung only from 0.18 to 0.43 V: the head and feet dropped 120 and 180 mV.

**Cause.** ASAP7 fins carry little capacitance (tens of aF), so the frequency is set by the
ring current over the node capacitance, f = I / (8 C V). Enlarging the inverters adds drive
with the capacitance, so only starving could hold the frequency, and a starved ring's rails
move in.

**Fix.** Stages back to 480-fin inverters, a MOS gate load (N to vss, P to vreg) on every
node for the capacitance, and stronger fixed head and foot: the swing is about 0.08-0.44 V
at tt, for about 4-5 mA.
