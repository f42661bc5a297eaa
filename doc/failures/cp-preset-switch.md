# cp: preset switch too weak at ss_hot

**What failed.** With a 24 + 24 fin lvt transmission gate, preset pulled a lumped 10 pF from
0.20 V to within 5 mV of vpre = 0.35 V in 11 ns at tt but 19.7 ns at ss_hot (limit 20 ns),
and vctrl on the loop filter took 18 ns to come within 5 mV (0.4 ns at tt).

**Cause.** At 0.665 V and 100 C with the gate at mid-rail (vpre 0.35 V) both halves of the
gate have about 0.3 V of overdrive: the on resistance rose to several hundred ohms, a
visible fraction of R1 (10 k x 1.2) against the C1 node still far from vpre.

**Fix.** 48 + 48 lvt fins (lvt, not slvt: the off leakage stays near 0.3 nA at ss_hot,
about 0.015 ps of static phase error). The C1 node itself settles through R1 (tau = R1 C1,
about 90 ns at tt, 130 ns at ss_hot) whatever the switch: the sequencer must hold preset
for about 5 tau (0.5-0.7 us) before calibration counts.
