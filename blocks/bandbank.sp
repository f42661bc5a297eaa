* bandbank: 5-bit segmented switched-capacitor bank, identical on the eight ring nodes.
* ports: p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg vss
* The code k = 8 m + l (segment m = b4 b3, step l = b2 b1 b0) adds to every node
* C(k) = 8 (u_0 + ... + u_{m-1}) + l u_m, u_m = 6.51 fF x 1.38^m (x cfac): higher code = more
* capacitance = lower frequency, monotone, so the controller's binary search holds.
* Why segments: a binary bank's relative step is largest at its top band (0.237 V of vctrl
* at ss_hot, 100 C with 31 units of 15.5 fF) and falls to a third of it at the bottom; a unit
* that grows by 1.38 from segment to segment keeps the relative step nearly even, so the range
* comes with a smaller top step (doc/failures/bandbank-overlap-vs-range.md, attempt 8).
* Bits b2 b1 b0 switch a 1-2-4 bank of u_0; for each threshold t = 1, 2, 3 (m >= t) a
* capacitor 8 u_{t-1} and a 1-2-4 bank of u_t - u_{t-1} on the same three bits, so that the
* step within segment m is u_m and code 31 adds no more than it needs.
* The bits come from 0..VDD logic and are buffered and decoded on vreg here (R1), so the
* switch gates swing 0..vreg and VDD does not reach the ring through the switches. While a
* switch is off, a PMOS and a resistor hold its capacitor's lower plate at vreg, so the plate
* never swings below vss and the off switch stays off; the resistor, 0 kohm x 15.5 fF / C,
* keeps R*C of every off plate several periods long, so an off capacitor leaves the node
* (one rvt fin alone, about 5 kohm, left a fifth of the binary bank's bit 0 on it).
* Switches: slvt, 16 fins a 15.5 fF, so R_on*C is the same for every capacitor.
.subckt bandbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg vss
.param CU=15.5f

* bit 0: buffer on vreg, 0..VDD in -> g0 0..vreg (R1)
Nb01n b0x b0 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb01p b0x b0 vreg vreg pmos_rvt nfin=2 l=20n            $ bit 0 buffer on vreg (R1), pair of the device above
Nb02n g0 b0x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb02p g0 b0x vreg vreg pmos_rvt nfin=4 l=20n            $ bit 0 buffer on vreg (R1), pair of the device above
* bit 1: buffer on vreg, 0..VDD in -> g1 0..vreg (R1)
Nb11n b1x b1 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb11p b1x b1 vreg vreg pmos_rvt nfin=2 l=20n            $ bit 1 buffer on vreg (R1), pair of the device above
Nb12n g1 b1x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb12p g1 b1x vreg vreg pmos_rvt nfin=4 l=20n            $ bit 1 buffer on vreg (R1), pair of the device above
* bit 2: buffer on vreg, 0..VDD in -> g2 0..vreg (R1)
Nb21n b2x b2 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb21p b2x b2 vreg vreg pmos_rvt nfin=2 l=20n            $ bit 2 buffer on vreg (R1), pair of the device above
Nb22n g2 b2x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb22p g2 b2x vreg vreg pmos_rvt nfin=4 l=20n            $ bit 2 buffer on vreg (R1), pair of the device above
* bit 3: buffer on vreg, 0..VDD in -> g3 0..vreg (R1)
Nb31n b3x b3 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb31p b3x b3 vreg vreg pmos_rvt nfin=2 l=20n            $ bit 3 buffer on vreg (R1), pair of the device above
Nb32n g3 b3x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb32p g3 b3x vreg vreg pmos_rvt nfin=4 l=20n            $ bit 3 buffer on vreg (R1), pair of the device above
* bit 4: buffer on vreg, 0..VDD in -> g4 0..vreg (R1)
Nb41n b4x b4 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb41p b4x b4 vreg vreg pmos_rvt nfin=2 l=20n            $ bit 4 buffer on vreg (R1), pair of the device above
Nb42n g4 b4x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb42p g4 b4x vreg vreg pmos_rvt nfin=4 l=20n            $ bit 4 buffer on vreg (R1), pair of the device above
* coarse thermometer: t1 = b4 or b3 = NAND(b4x, b3x); t2 = b4 (g4); t3 = b4 and b3 = NOR(b4x, b3x)
Nt1n1 t1 b4x t1s vss nmos_rvt nfin=2 l=20n       $ NAND: static, minimum size
Nt1n2 t1s b3x vss vss nmos_rvt nfin=2 l=20n      $ second of the stack
Nt1p1 t1 b4x vreg vreg pmos_rvt nfin=2 l=20n     $ t1 high with b4
Nt1p2 t1 b3x vreg vreg pmos_rvt nfin=2 l=20n     $ t1 high with b3
Nt3n1 t3 b4x vss vss nmos_rvt nfin=2 l=20n       $ NOR: t3 low without b4
Nt3n2 t3 b3x vss vss nmos_rvt nfin=2 l=20n       $ t3 low without b3
Nt3p1 t3 b4x t3s vreg pmos_rvt nfin=2 l=20n      $ series pull-up: b4 and b3 both set
Nt3p2 t3s b3x vreg vreg pmos_rvt nfin=2 l=20n    $ second of the stack
* step bits of the upper segments: a<t><j> = g<j> and t<t>, NAND2 and an inverter on vreg
Na10n1 a10x g0 a10s vss nmos_rvt nfin=2 l=20n      $ NAND(g0, t1): static, minimum size
Na10n2 a10s t1 vss vss nmos_rvt nfin=2 l=20n      $ second of the stack
Na10p1 a10x g0 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na10p2 a10x t1 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na10in a10 a10x vss vss nmos_rvt nfin=4 l=20n      $ inverter to the switches' gates
Na10ip a10 a10x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
Na11n1 a11x g1 a11s vss nmos_rvt nfin=2 l=20n      $ NAND(g1, t1): static, minimum size
Na11n2 a11s t1 vss vss nmos_rvt nfin=2 l=20n      $ second of the stack
Na11p1 a11x g1 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na11p2 a11x t1 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na11in a11 a11x vss vss nmos_rvt nfin=4 l=20n      $ inverter to the switches' gates
Na11ip a11 a11x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
Na12n1 a12x g2 a12s vss nmos_rvt nfin=2 l=20n      $ NAND(g2, t1): static, minimum size
Na12n2 a12s t1 vss vss nmos_rvt nfin=2 l=20n      $ second of the stack
Na12p1 a12x g2 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na12p2 a12x t1 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na12in a12 a12x vss vss nmos_rvt nfin=4 l=20n      $ inverter to the switches' gates
Na12ip a12 a12x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
Na20n1 a20x g0 a20s vss nmos_rvt nfin=2 l=20n      $ NAND(g0, g4): static, minimum size
Na20n2 a20s g4 vss vss nmos_rvt nfin=2 l=20n      $ second of the stack
Na20p1 a20x g0 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na20p2 a20x g4 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na20in a20 a20x vss vss nmos_rvt nfin=4 l=20n      $ inverter to the switches' gates
Na20ip a20 a20x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
Na21n1 a21x g1 a21s vss nmos_rvt nfin=2 l=20n      $ NAND(g1, g4): static, minimum size
Na21n2 a21s g4 vss vss nmos_rvt nfin=2 l=20n      $ second of the stack
Na21p1 a21x g1 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na21p2 a21x g4 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na21in a21 a21x vss vss nmos_rvt nfin=4 l=20n      $ inverter to the switches' gates
Na21ip a21 a21x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
Na22n1 a22x g2 a22s vss nmos_rvt nfin=2 l=20n      $ NAND(g2, g4): static, minimum size
Na22n2 a22s g4 vss vss nmos_rvt nfin=2 l=20n      $ second of the stack
Na22p1 a22x g2 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na22p2 a22x g4 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na22in a22 a22x vss vss nmos_rvt nfin=4 l=20n      $ inverter to the switches' gates
Na22ip a22 a22x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
Na30n1 a30x g0 a30s vss nmos_rvt nfin=2 l=20n      $ NAND(g0, t3): static, minimum size
Na30n2 a30s t3 vss vss nmos_rvt nfin=2 l=20n      $ second of the stack
Na30p1 a30x g0 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na30p2 a30x t3 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na30in a30 a30x vss vss nmos_rvt nfin=4 l=20n      $ inverter to the switches' gates
Na30ip a30 a30x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
Na31n1 a31x g1 a31s vss nmos_rvt nfin=2 l=20n      $ NAND(g1, t3): static, minimum size
Na31n2 a31s t3 vss vss nmos_rvt nfin=2 l=20n      $ second of the stack
Na31p1 a31x g1 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na31p2 a31x t3 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na31in a31 a31x vss vss nmos_rvt nfin=4 l=20n      $ inverter to the switches' gates
Na31ip a31 a31x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
Na32n1 a32x g2 a32s vss nmos_rvt nfin=2 l=20n      $ NAND(g2, t3): static, minimum size
Na32n2 a32s t3 vss vss nmos_rvt nfin=2 l=20n      $ second of the stack
Na32p1 a32x g2 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na32p2 a32x t3 vreg vreg pmos_rvt nfin=2 l=20n    $ pull-up of the NAND
Na32in a32 a32x vss vss nmos_rvt nfin=4 l=20n      $ inverter to the switches' gates
Na32ip a32 a32x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
* per node: 15 capacitors; code 31 adds 22.12 units of 15.5 fF
* node p0
Cf00p0 p0 mf00p0 {0.4200*CU*cfac}
Nsf00p0 mf00p0 g0 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf00p0 mf00p0 g0 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf01p0 p0 mf01p0 {0.8400*CU*cfac}
Nsf01p0 mf01p0 g1 vss vss nmos_slvt nfin=13 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf01p0 mf01p0 g1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf02p0 p0 mf02p0 {1.6800*CU*cfac}
Nsf02p0 mf02p0 g2 vss vss nmos_slvt nfin=27 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf02p0 mf02p0 g2 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc1p0 p0 mc1p0 {3.3600*CU*cfac}
Nsc1p0 mc1p0 t1 vss vss nmos_slvt nfin=54 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc1p0 mc1p0 t1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf10p0 p0 mf10p0 {0.1596*CU*cfac}
Nsf10p0 mf10p0 a10 vss vss nmos_slvt nfin=3 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf10p0 mf10p0 a10 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf11p0 p0 mf11p0 {0.3192*CU*cfac}
Nsf11p0 mf11p0 a11 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf11p0 mf11p0 a11 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf12p0 p0 mf12p0 {0.6384*CU*cfac}
Nsf12p0 mf12p0 a12 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf12p0 mf12p0 a12 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc2p0 p0 mc2p0 {4.6368*CU*cfac}
Nsc2p0 mc2p0 g4 vss vss nmos_slvt nfin=74 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc2p0 mc2p0 g4 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf20p0 p0 mf20p0 {0.2202*CU*cfac}
Nsf20p0 mf20p0 a20 vss vss nmos_slvt nfin=4 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf20p0 mf20p0 a20 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf21p0 p0 mf21p0 {0.4405*CU*cfac}
Nsf21p0 mf21p0 a21 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf21p0 mf21p0 a21 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf22p0 p0 mf22p0 {0.8810*CU*cfac}
Nsf22p0 mf22p0 a22 vss vss nmos_slvt nfin=14 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf22p0 mf22p0 a22 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc3p0 p0 mc3p0 {6.3988*CU*cfac}
Nsc3p0 mc3p0 t3 vss vss nmos_slvt nfin=102 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc3p0 mc3p0 t3 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf30p0 p0 mf30p0 {0.3039*CU*cfac}
Nsf30p0 mf30p0 a30 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf30p0 mf30p0 a30 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf31p0 p0 mf31p0 {0.6079*CU*cfac}
Nsf31p0 mf31p0 a31 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf31p0 mf31p0 a31 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf32p0 p0 mf32p0 {1.2158*CU*cfac}
Nsf32p0 mf32p0 a32 vss vss nmos_slvt nfin=19 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf32p0 mf32p0 a32 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
* node p1
Cf00p1 p1 mf00p1 {0.4200*CU*cfac}
Nsf00p1 mf00p1 g0 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf00p1 mf00p1 g0 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf01p1 p1 mf01p1 {0.8400*CU*cfac}
Nsf01p1 mf01p1 g1 vss vss nmos_slvt nfin=13 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf01p1 mf01p1 g1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf02p1 p1 mf02p1 {1.6800*CU*cfac}
Nsf02p1 mf02p1 g2 vss vss nmos_slvt nfin=27 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf02p1 mf02p1 g2 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc1p1 p1 mc1p1 {3.3600*CU*cfac}
Nsc1p1 mc1p1 t1 vss vss nmos_slvt nfin=54 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc1p1 mc1p1 t1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf10p1 p1 mf10p1 {0.1596*CU*cfac}
Nsf10p1 mf10p1 a10 vss vss nmos_slvt nfin=3 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf10p1 mf10p1 a10 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf11p1 p1 mf11p1 {0.3192*CU*cfac}
Nsf11p1 mf11p1 a11 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf11p1 mf11p1 a11 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf12p1 p1 mf12p1 {0.6384*CU*cfac}
Nsf12p1 mf12p1 a12 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf12p1 mf12p1 a12 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc2p1 p1 mc2p1 {4.6368*CU*cfac}
Nsc2p1 mc2p1 g4 vss vss nmos_slvt nfin=74 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc2p1 mc2p1 g4 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf20p1 p1 mf20p1 {0.2202*CU*cfac}
Nsf20p1 mf20p1 a20 vss vss nmos_slvt nfin=4 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf20p1 mf20p1 a20 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf21p1 p1 mf21p1 {0.4405*CU*cfac}
Nsf21p1 mf21p1 a21 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf21p1 mf21p1 a21 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf22p1 p1 mf22p1 {0.8810*CU*cfac}
Nsf22p1 mf22p1 a22 vss vss nmos_slvt nfin=14 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf22p1 mf22p1 a22 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc3p1 p1 mc3p1 {6.3988*CU*cfac}
Nsc3p1 mc3p1 t3 vss vss nmos_slvt nfin=102 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc3p1 mc3p1 t3 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf30p1 p1 mf30p1 {0.3039*CU*cfac}
Nsf30p1 mf30p1 a30 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf30p1 mf30p1 a30 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf31p1 p1 mf31p1 {0.6079*CU*cfac}
Nsf31p1 mf31p1 a31 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf31p1 mf31p1 a31 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf32p1 p1 mf32p1 {1.2158*CU*cfac}
Nsf32p1 mf32p1 a32 vss vss nmos_slvt nfin=19 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf32p1 mf32p1 a32 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
* node p2
Cf00p2 p2 mf00p2 {0.4200*CU*cfac}
Nsf00p2 mf00p2 g0 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf00p2 mf00p2 g0 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf01p2 p2 mf01p2 {0.8400*CU*cfac}
Nsf01p2 mf01p2 g1 vss vss nmos_slvt nfin=13 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf01p2 mf01p2 g1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf02p2 p2 mf02p2 {1.6800*CU*cfac}
Nsf02p2 mf02p2 g2 vss vss nmos_slvt nfin=27 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf02p2 mf02p2 g2 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc1p2 p2 mc1p2 {3.3600*CU*cfac}
Nsc1p2 mc1p2 t1 vss vss nmos_slvt nfin=54 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc1p2 mc1p2 t1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf10p2 p2 mf10p2 {0.1596*CU*cfac}
Nsf10p2 mf10p2 a10 vss vss nmos_slvt nfin=3 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf10p2 mf10p2 a10 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf11p2 p2 mf11p2 {0.3192*CU*cfac}
Nsf11p2 mf11p2 a11 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf11p2 mf11p2 a11 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf12p2 p2 mf12p2 {0.6384*CU*cfac}
Nsf12p2 mf12p2 a12 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf12p2 mf12p2 a12 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc2p2 p2 mc2p2 {4.6368*CU*cfac}
Nsc2p2 mc2p2 g4 vss vss nmos_slvt nfin=74 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc2p2 mc2p2 g4 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf20p2 p2 mf20p2 {0.2202*CU*cfac}
Nsf20p2 mf20p2 a20 vss vss nmos_slvt nfin=4 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf20p2 mf20p2 a20 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf21p2 p2 mf21p2 {0.4405*CU*cfac}
Nsf21p2 mf21p2 a21 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf21p2 mf21p2 a21 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf22p2 p2 mf22p2 {0.8810*CU*cfac}
Nsf22p2 mf22p2 a22 vss vss nmos_slvt nfin=14 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf22p2 mf22p2 a22 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc3p2 p2 mc3p2 {6.3988*CU*cfac}
Nsc3p2 mc3p2 t3 vss vss nmos_slvt nfin=102 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc3p2 mc3p2 t3 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf30p2 p2 mf30p2 {0.3039*CU*cfac}
Nsf30p2 mf30p2 a30 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf30p2 mf30p2 a30 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf31p2 p2 mf31p2 {0.6079*CU*cfac}
Nsf31p2 mf31p2 a31 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf31p2 mf31p2 a31 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf32p2 p2 mf32p2 {1.2158*CU*cfac}
Nsf32p2 mf32p2 a32 vss vss nmos_slvt nfin=19 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf32p2 mf32p2 a32 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
* node p3
Cf00p3 p3 mf00p3 {0.4200*CU*cfac}
Nsf00p3 mf00p3 g0 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf00p3 mf00p3 g0 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf01p3 p3 mf01p3 {0.8400*CU*cfac}
Nsf01p3 mf01p3 g1 vss vss nmos_slvt nfin=13 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf01p3 mf01p3 g1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf02p3 p3 mf02p3 {1.6800*CU*cfac}
Nsf02p3 mf02p3 g2 vss vss nmos_slvt nfin=27 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf02p3 mf02p3 g2 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc1p3 p3 mc1p3 {3.3600*CU*cfac}
Nsc1p3 mc1p3 t1 vss vss nmos_slvt nfin=54 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc1p3 mc1p3 t1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf10p3 p3 mf10p3 {0.1596*CU*cfac}
Nsf10p3 mf10p3 a10 vss vss nmos_slvt nfin=3 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf10p3 mf10p3 a10 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf11p3 p3 mf11p3 {0.3192*CU*cfac}
Nsf11p3 mf11p3 a11 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf11p3 mf11p3 a11 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf12p3 p3 mf12p3 {0.6384*CU*cfac}
Nsf12p3 mf12p3 a12 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf12p3 mf12p3 a12 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc2p3 p3 mc2p3 {4.6368*CU*cfac}
Nsc2p3 mc2p3 g4 vss vss nmos_slvt nfin=74 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc2p3 mc2p3 g4 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf20p3 p3 mf20p3 {0.2202*CU*cfac}
Nsf20p3 mf20p3 a20 vss vss nmos_slvt nfin=4 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf20p3 mf20p3 a20 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf21p3 p3 mf21p3 {0.4405*CU*cfac}
Nsf21p3 mf21p3 a21 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf21p3 mf21p3 a21 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf22p3 p3 mf22p3 {0.8810*CU*cfac}
Nsf22p3 mf22p3 a22 vss vss nmos_slvt nfin=14 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf22p3 mf22p3 a22 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc3p3 p3 mc3p3 {6.3988*CU*cfac}
Nsc3p3 mc3p3 t3 vss vss nmos_slvt nfin=102 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc3p3 mc3p3 t3 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf30p3 p3 mf30p3 {0.3039*CU*cfac}
Nsf30p3 mf30p3 a30 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf30p3 mf30p3 a30 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf31p3 p3 mf31p3 {0.6079*CU*cfac}
Nsf31p3 mf31p3 a31 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf31p3 mf31p3 a31 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf32p3 p3 mf32p3 {1.2158*CU*cfac}
Nsf32p3 mf32p3 a32 vss vss nmos_slvt nfin=19 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf32p3 mf32p3 a32 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
* node n0
Cf00n0 n0 mf00n0 {0.4200*CU*cfac}
Nsf00n0 mf00n0 g0 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf00n0 mf00n0 g0 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf01n0 n0 mf01n0 {0.8400*CU*cfac}
Nsf01n0 mf01n0 g1 vss vss nmos_slvt nfin=13 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf01n0 mf01n0 g1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf02n0 n0 mf02n0 {1.6800*CU*cfac}
Nsf02n0 mf02n0 g2 vss vss nmos_slvt nfin=27 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf02n0 mf02n0 g2 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc1n0 n0 mc1n0 {3.3600*CU*cfac}
Nsc1n0 mc1n0 t1 vss vss nmos_slvt nfin=54 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc1n0 mc1n0 t1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf10n0 n0 mf10n0 {0.1596*CU*cfac}
Nsf10n0 mf10n0 a10 vss vss nmos_slvt nfin=3 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf10n0 mf10n0 a10 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf11n0 n0 mf11n0 {0.3192*CU*cfac}
Nsf11n0 mf11n0 a11 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf11n0 mf11n0 a11 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf12n0 n0 mf12n0 {0.6384*CU*cfac}
Nsf12n0 mf12n0 a12 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf12n0 mf12n0 a12 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc2n0 n0 mc2n0 {4.6368*CU*cfac}
Nsc2n0 mc2n0 g4 vss vss nmos_slvt nfin=74 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc2n0 mc2n0 g4 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf20n0 n0 mf20n0 {0.2202*CU*cfac}
Nsf20n0 mf20n0 a20 vss vss nmos_slvt nfin=4 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf20n0 mf20n0 a20 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf21n0 n0 mf21n0 {0.4405*CU*cfac}
Nsf21n0 mf21n0 a21 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf21n0 mf21n0 a21 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf22n0 n0 mf22n0 {0.8810*CU*cfac}
Nsf22n0 mf22n0 a22 vss vss nmos_slvt nfin=14 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf22n0 mf22n0 a22 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc3n0 n0 mc3n0 {6.3988*CU*cfac}
Nsc3n0 mc3n0 t3 vss vss nmos_slvt nfin=102 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc3n0 mc3n0 t3 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf30n0 n0 mf30n0 {0.3039*CU*cfac}
Nsf30n0 mf30n0 a30 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf30n0 mf30n0 a30 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf31n0 n0 mf31n0 {0.6079*CU*cfac}
Nsf31n0 mf31n0 a31 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf31n0 mf31n0 a31 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf32n0 n0 mf32n0 {1.2158*CU*cfac}
Nsf32n0 mf32n0 a32 vss vss nmos_slvt nfin=19 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf32n0 mf32n0 a32 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
* node n1
Cf00n1 n1 mf00n1 {0.4200*CU*cfac}
Nsf00n1 mf00n1 g0 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf00n1 mf00n1 g0 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf01n1 n1 mf01n1 {0.8400*CU*cfac}
Nsf01n1 mf01n1 g1 vss vss nmos_slvt nfin=13 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf01n1 mf01n1 g1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf02n1 n1 mf02n1 {1.6800*CU*cfac}
Nsf02n1 mf02n1 g2 vss vss nmos_slvt nfin=27 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf02n1 mf02n1 g2 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc1n1 n1 mc1n1 {3.3600*CU*cfac}
Nsc1n1 mc1n1 t1 vss vss nmos_slvt nfin=54 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc1n1 mc1n1 t1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf10n1 n1 mf10n1 {0.1596*CU*cfac}
Nsf10n1 mf10n1 a10 vss vss nmos_slvt nfin=3 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf10n1 mf10n1 a10 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf11n1 n1 mf11n1 {0.3192*CU*cfac}
Nsf11n1 mf11n1 a11 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf11n1 mf11n1 a11 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf12n1 n1 mf12n1 {0.6384*CU*cfac}
Nsf12n1 mf12n1 a12 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf12n1 mf12n1 a12 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc2n1 n1 mc2n1 {4.6368*CU*cfac}
Nsc2n1 mc2n1 g4 vss vss nmos_slvt nfin=74 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc2n1 mc2n1 g4 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf20n1 n1 mf20n1 {0.2202*CU*cfac}
Nsf20n1 mf20n1 a20 vss vss nmos_slvt nfin=4 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf20n1 mf20n1 a20 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf21n1 n1 mf21n1 {0.4405*CU*cfac}
Nsf21n1 mf21n1 a21 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf21n1 mf21n1 a21 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf22n1 n1 mf22n1 {0.8810*CU*cfac}
Nsf22n1 mf22n1 a22 vss vss nmos_slvt nfin=14 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf22n1 mf22n1 a22 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc3n1 n1 mc3n1 {6.3988*CU*cfac}
Nsc3n1 mc3n1 t3 vss vss nmos_slvt nfin=102 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc3n1 mc3n1 t3 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf30n1 n1 mf30n1 {0.3039*CU*cfac}
Nsf30n1 mf30n1 a30 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf30n1 mf30n1 a30 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf31n1 n1 mf31n1 {0.6079*CU*cfac}
Nsf31n1 mf31n1 a31 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf31n1 mf31n1 a31 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf32n1 n1 mf32n1 {1.2158*CU*cfac}
Nsf32n1 mf32n1 a32 vss vss nmos_slvt nfin=19 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf32n1 mf32n1 a32 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
* node n2
Cf00n2 n2 mf00n2 {0.4200*CU*cfac}
Nsf00n2 mf00n2 g0 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf00n2 mf00n2 g0 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf01n2 n2 mf01n2 {0.8400*CU*cfac}
Nsf01n2 mf01n2 g1 vss vss nmos_slvt nfin=13 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf01n2 mf01n2 g1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf02n2 n2 mf02n2 {1.6800*CU*cfac}
Nsf02n2 mf02n2 g2 vss vss nmos_slvt nfin=27 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf02n2 mf02n2 g2 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc1n2 n2 mc1n2 {3.3600*CU*cfac}
Nsc1n2 mc1n2 t1 vss vss nmos_slvt nfin=54 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc1n2 mc1n2 t1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf10n2 n2 mf10n2 {0.1596*CU*cfac}
Nsf10n2 mf10n2 a10 vss vss nmos_slvt nfin=3 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf10n2 mf10n2 a10 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf11n2 n2 mf11n2 {0.3192*CU*cfac}
Nsf11n2 mf11n2 a11 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf11n2 mf11n2 a11 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf12n2 n2 mf12n2 {0.6384*CU*cfac}
Nsf12n2 mf12n2 a12 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf12n2 mf12n2 a12 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc2n2 n2 mc2n2 {4.6368*CU*cfac}
Nsc2n2 mc2n2 g4 vss vss nmos_slvt nfin=74 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc2n2 mc2n2 g4 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf20n2 n2 mf20n2 {0.2202*CU*cfac}
Nsf20n2 mf20n2 a20 vss vss nmos_slvt nfin=4 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf20n2 mf20n2 a20 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf21n2 n2 mf21n2 {0.4405*CU*cfac}
Nsf21n2 mf21n2 a21 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf21n2 mf21n2 a21 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf22n2 n2 mf22n2 {0.8810*CU*cfac}
Nsf22n2 mf22n2 a22 vss vss nmos_slvt nfin=14 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf22n2 mf22n2 a22 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc3n2 n2 mc3n2 {6.3988*CU*cfac}
Nsc3n2 mc3n2 t3 vss vss nmos_slvt nfin=102 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc3n2 mc3n2 t3 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf30n2 n2 mf30n2 {0.3039*CU*cfac}
Nsf30n2 mf30n2 a30 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf30n2 mf30n2 a30 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf31n2 n2 mf31n2 {0.6079*CU*cfac}
Nsf31n2 mf31n2 a31 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf31n2 mf31n2 a31 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf32n2 n2 mf32n2 {1.2158*CU*cfac}
Nsf32n2 mf32n2 a32 vss vss nmos_slvt nfin=19 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf32n2 mf32n2 a32 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
* node n3
Cf00n3 n3 mf00n3 {0.4200*CU*cfac}
Nsf00n3 mf00n3 g0 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf00n3 mf00n3 g0 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf01n3 n3 mf01n3 {0.8400*CU*cfac}
Nsf01n3 mf01n3 g1 vss vss nmos_slvt nfin=13 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf01n3 mf01n3 g1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf02n3 n3 mf02n3 {1.6800*CU*cfac}
Nsf02n3 mf02n3 g2 vss vss nmos_slvt nfin=27 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf02n3 mf02n3 g2 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc1n3 n3 mc1n3 {3.3600*CU*cfac}
Nsc1n3 mc1n3 t1 vss vss nmos_slvt nfin=54 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc1n3 mc1n3 t1 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf10n3 n3 mf10n3 {0.1596*CU*cfac}
Nsf10n3 mf10n3 a10 vss vss nmos_slvt nfin=3 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf10n3 mf10n3 a10 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf11n3 n3 mf11n3 {0.3192*CU*cfac}
Nsf11n3 mf11n3 a11 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf11n3 mf11n3 a11 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf12n3 n3 mf12n3 {0.6384*CU*cfac}
Nsf12n3 mf12n3 a12 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf12n3 mf12n3 a12 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc2n3 n3 mc2n3 {4.6368*CU*cfac}
Nsc2n3 mc2n3 g4 vss vss nmos_slvt nfin=74 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc2n3 mc2n3 g4 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf20n3 n3 mf20n3 {0.2202*CU*cfac}
Nsf20n3 mf20n3 a20 vss vss nmos_slvt nfin=4 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf20n3 mf20n3 a20 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf21n3 n3 mf21n3 {0.4405*CU*cfac}
Nsf21n3 mf21n3 a21 vss vss nmos_slvt nfin=7 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf21n3 mf21n3 a21 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf22n3 n3 mf22n3 {0.8810*CU*cfac}
Nsf22n3 mf22n3 a22 vss vss nmos_slvt nfin=14 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf22n3 mf22n3 a22 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cc3n3 n3 mc3n3 {6.3988*CU*cfac}
Nsc3n3 mc3n3 t3 vss vss nmos_slvt nfin=102 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuc3n3 mc3n3 t3 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf30n3 n3 mf30n3 {0.3039*CU*cfac}
Nsf30n3 mf30n3 a30 vss vss nmos_slvt nfin=5 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf30n3 mf30n3 a30 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf31n3 n3 mf31n3 {0.6079*CU*cfac}
Nsf31n3 mf31n3 a31 vss vss nmos_slvt nfin=10 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf31n3 mf31n3 a31 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
Cf32n3 n3 mf32n3 {1.2158*CU*cfac}
Nsf32n3 mf32n3 a32 vss vss nmos_slvt nfin=19 l=20n    $ switch, fins ~ C: R_on*C equal over the capacitors
Nuf32n3 mf32n3 a32 vreg vreg pmos_rvt nfin=1 l=20n    $ off-state plate pull-up, 1 rvt fin
* wire loads on the internal nets
Cw_b0x b0x vss {cwire*cfac}
Cw_b1x b1x vss {cwire*cfac}
Cw_b2x b2x vss {cwire*cfac}
Cw_b3x b3x vss {cwire*cfac}
Cw_b4x b4x vss {cwire*cfac}
Cw_g0 g0 vss {cwire*cfac}
Cw_g1 g1 vss {cwire*cfac}
Cw_g2 g2 vss {cwire*cfac}
Cw_g3 g3 vss {cwire*cfac}
Cw_g4 g4 vss {cwire*cfac}
Cw_t1 t1 vss {cwire*cfac}
Cw_t1s t1s vss {cwire*cfac}
Cw_t3 t3 vss {cwire*cfac}
Cw_t3s t3s vss {cwire*cfac}
Cw_a10x a10x vss {cwire*cfac}
Cw_a10s a10s vss {cwire*cfac}
Cw_a10 a10 vss {cwire*cfac}
Cw_a11x a11x vss {cwire*cfac}
Cw_a11s a11s vss {cwire*cfac}
Cw_a11 a11 vss {cwire*cfac}
Cw_a12x a12x vss {cwire*cfac}
Cw_a12s a12s vss {cwire*cfac}
Cw_a12 a12 vss {cwire*cfac}
Cw_a20x a20x vss {cwire*cfac}
Cw_a20s a20s vss {cwire*cfac}
Cw_a20 a20 vss {cwire*cfac}
Cw_a21x a21x vss {cwire*cfac}
Cw_a21s a21s vss {cwire*cfac}
Cw_a21 a21 vss {cwire*cfac}
Cw_a22x a22x vss {cwire*cfac}
Cw_a22s a22s vss {cwire*cfac}
Cw_a22 a22 vss {cwire*cfac}
Cw_a30x a30x vss {cwire*cfac}
Cw_a30s a30s vss {cwire*cfac}
Cw_a30 a30 vss {cwire*cfac}
Cw_a31x a31x vss {cwire*cfac}
Cw_a31s a31s vss {cwire*cfac}
Cw_a31 a31 vss {cwire*cfac}
Cw_a32x a32x vss {cwire*cfac}
Cw_a32s a32s vss {cwire*cfac}
Cw_a32 a32 vss {cwire*cfac}
Cw_mf00p0 mf00p0 vss {cwire*cfac}
Cw_mf01p0 mf01p0 vss {cwire*cfac}
Cw_mf02p0 mf02p0 vss {cwire*cfac}
Cw_mc1p0 mc1p0 vss {cwire*cfac}
Cw_mf10p0 mf10p0 vss {cwire*cfac}
Cw_mf11p0 mf11p0 vss {cwire*cfac}
Cw_mf12p0 mf12p0 vss {cwire*cfac}
Cw_mc2p0 mc2p0 vss {cwire*cfac}
Cw_mf20p0 mf20p0 vss {cwire*cfac}
Cw_mf21p0 mf21p0 vss {cwire*cfac}
Cw_mf22p0 mf22p0 vss {cwire*cfac}
Cw_mc3p0 mc3p0 vss {cwire*cfac}
Cw_mf30p0 mf30p0 vss {cwire*cfac}
Cw_mf31p0 mf31p0 vss {cwire*cfac}
Cw_mf32p0 mf32p0 vss {cwire*cfac}
Cw_mf00p1 mf00p1 vss {cwire*cfac}
Cw_mf01p1 mf01p1 vss {cwire*cfac}
Cw_mf02p1 mf02p1 vss {cwire*cfac}
Cw_mc1p1 mc1p1 vss {cwire*cfac}
Cw_mf10p1 mf10p1 vss {cwire*cfac}
Cw_mf11p1 mf11p1 vss {cwire*cfac}
Cw_mf12p1 mf12p1 vss {cwire*cfac}
Cw_mc2p1 mc2p1 vss {cwire*cfac}
Cw_mf20p1 mf20p1 vss {cwire*cfac}
Cw_mf21p1 mf21p1 vss {cwire*cfac}
Cw_mf22p1 mf22p1 vss {cwire*cfac}
Cw_mc3p1 mc3p1 vss {cwire*cfac}
Cw_mf30p1 mf30p1 vss {cwire*cfac}
Cw_mf31p1 mf31p1 vss {cwire*cfac}
Cw_mf32p1 mf32p1 vss {cwire*cfac}
Cw_mf00p2 mf00p2 vss {cwire*cfac}
Cw_mf01p2 mf01p2 vss {cwire*cfac}
Cw_mf02p2 mf02p2 vss {cwire*cfac}
Cw_mc1p2 mc1p2 vss {cwire*cfac}
Cw_mf10p2 mf10p2 vss {cwire*cfac}
Cw_mf11p2 mf11p2 vss {cwire*cfac}
Cw_mf12p2 mf12p2 vss {cwire*cfac}
Cw_mc2p2 mc2p2 vss {cwire*cfac}
Cw_mf20p2 mf20p2 vss {cwire*cfac}
Cw_mf21p2 mf21p2 vss {cwire*cfac}
Cw_mf22p2 mf22p2 vss {cwire*cfac}
Cw_mc3p2 mc3p2 vss {cwire*cfac}
Cw_mf30p2 mf30p2 vss {cwire*cfac}
Cw_mf31p2 mf31p2 vss {cwire*cfac}
Cw_mf32p2 mf32p2 vss {cwire*cfac}
Cw_mf00p3 mf00p3 vss {cwire*cfac}
Cw_mf01p3 mf01p3 vss {cwire*cfac}
Cw_mf02p3 mf02p3 vss {cwire*cfac}
Cw_mc1p3 mc1p3 vss {cwire*cfac}
Cw_mf10p3 mf10p3 vss {cwire*cfac}
Cw_mf11p3 mf11p3 vss {cwire*cfac}
Cw_mf12p3 mf12p3 vss {cwire*cfac}
Cw_mc2p3 mc2p3 vss {cwire*cfac}
Cw_mf20p3 mf20p3 vss {cwire*cfac}
Cw_mf21p3 mf21p3 vss {cwire*cfac}
Cw_mf22p3 mf22p3 vss {cwire*cfac}
Cw_mc3p3 mc3p3 vss {cwire*cfac}
Cw_mf30p3 mf30p3 vss {cwire*cfac}
Cw_mf31p3 mf31p3 vss {cwire*cfac}
Cw_mf32p3 mf32p3 vss {cwire*cfac}
Cw_mf00n0 mf00n0 vss {cwire*cfac}
Cw_mf01n0 mf01n0 vss {cwire*cfac}
Cw_mf02n0 mf02n0 vss {cwire*cfac}
Cw_mc1n0 mc1n0 vss {cwire*cfac}
Cw_mf10n0 mf10n0 vss {cwire*cfac}
Cw_mf11n0 mf11n0 vss {cwire*cfac}
Cw_mf12n0 mf12n0 vss {cwire*cfac}
Cw_mc2n0 mc2n0 vss {cwire*cfac}
Cw_mf20n0 mf20n0 vss {cwire*cfac}
Cw_mf21n0 mf21n0 vss {cwire*cfac}
Cw_mf22n0 mf22n0 vss {cwire*cfac}
Cw_mc3n0 mc3n0 vss {cwire*cfac}
Cw_mf30n0 mf30n0 vss {cwire*cfac}
Cw_mf31n0 mf31n0 vss {cwire*cfac}
Cw_mf32n0 mf32n0 vss {cwire*cfac}
Cw_mf00n1 mf00n1 vss {cwire*cfac}
Cw_mf01n1 mf01n1 vss {cwire*cfac}
Cw_mf02n1 mf02n1 vss {cwire*cfac}
Cw_mc1n1 mc1n1 vss {cwire*cfac}
Cw_mf10n1 mf10n1 vss {cwire*cfac}
Cw_mf11n1 mf11n1 vss {cwire*cfac}
Cw_mf12n1 mf12n1 vss {cwire*cfac}
Cw_mc2n1 mc2n1 vss {cwire*cfac}
Cw_mf20n1 mf20n1 vss {cwire*cfac}
Cw_mf21n1 mf21n1 vss {cwire*cfac}
Cw_mf22n1 mf22n1 vss {cwire*cfac}
Cw_mc3n1 mc3n1 vss {cwire*cfac}
Cw_mf30n1 mf30n1 vss {cwire*cfac}
Cw_mf31n1 mf31n1 vss {cwire*cfac}
Cw_mf32n1 mf32n1 vss {cwire*cfac}
Cw_mf00n2 mf00n2 vss {cwire*cfac}
Cw_mf01n2 mf01n2 vss {cwire*cfac}
Cw_mf02n2 mf02n2 vss {cwire*cfac}
Cw_mc1n2 mc1n2 vss {cwire*cfac}
Cw_mf10n2 mf10n2 vss {cwire*cfac}
Cw_mf11n2 mf11n2 vss {cwire*cfac}
Cw_mf12n2 mf12n2 vss {cwire*cfac}
Cw_mc2n2 mc2n2 vss {cwire*cfac}
Cw_mf20n2 mf20n2 vss {cwire*cfac}
Cw_mf21n2 mf21n2 vss {cwire*cfac}
Cw_mf22n2 mf22n2 vss {cwire*cfac}
Cw_mc3n2 mc3n2 vss {cwire*cfac}
Cw_mf30n2 mf30n2 vss {cwire*cfac}
Cw_mf31n2 mf31n2 vss {cwire*cfac}
Cw_mf32n2 mf32n2 vss {cwire*cfac}
Cw_mf00n3 mf00n3 vss {cwire*cfac}
Cw_mf01n3 mf01n3 vss {cwire*cfac}
Cw_mf02n3 mf02n3 vss {cwire*cfac}
Cw_mc1n3 mc1n3 vss {cwire*cfac}
Cw_mf10n3 mf10n3 vss {cwire*cfac}
Cw_mf11n3 mf11n3 vss {cwire*cfac}
Cw_mf12n3 mf12n3 vss {cwire*cfac}
Cw_mc2n3 mc2n3 vss {cwire*cfac}
Cw_mf20n3 mf20n3 vss {cwire*cfac}
Cw_mf21n3 mf21n3 vss {cwire*cfac}
Cw_mf22n3 mf22n3 vss {cwire*cfac}
Cw_mc3n3 mc3n3 vss {cwire*cfac}
Cw_mf30n3 mf30n3 vss {cwire*cfac}
Cw_mf31n3 mf31n3 vss {cwire*cfac}
Cw_mf32n3 mf32n3 vss {cwire*cfac}
.ends bandbank
