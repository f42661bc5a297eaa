* Band bank
.subckt bandbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg vss
* unit: the top step (code 0 to 1) is 6.4 % at ss_hot against an 8.6 % band span; 31 units
* give 2.2:1 at ff_cold, which sets the lowest band there
.param CU=15.5f

* bit 0: buffer on vreg, 0..VDD in -> g0 0..vreg (R1)
Nb01n b0x b0 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb01p b0x b0 vreg vreg pmos_rvt nfin=2 l=20n            $ bit 0 buffer on vreg (R1), pair of Nb01n
Nb02n g0 b0x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb02p g0 b0x vreg vreg pmos_rvt nfin=4 l=20n            $ bit 0 buffer on vreg (R1), pair of Nb02n
* bit 1: buffer on vreg, 0..VDD in -> g1 0..vreg (R1)
Nb11n b1x b1 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb11p b1x b1 vreg vreg pmos_rvt nfin=2 l=20n            $ bit 1 buffer on vreg (R1), pair of Nb11n
Nb12n g1 b1x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb12p g1 b1x vreg vreg pmos_rvt nfin=4 l=20n            $ bit 1 buffer on vreg (R1), pair of Nb12n
* bit 2: buffer on vreg, 0..VDD in -> g2 0..vreg (R1)
Nb21n b2x b2 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb21p b2x b2 vreg vreg pmos_rvt nfin=2 l=20n            $ bit 2 buffer on vreg (R1), pair of Nb21n
Nb22n g2 b2x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb22p g2 b2x vreg vreg pmos_rvt nfin=4 l=20n            $ bit 2 buffer on vreg (R1), pair of Nb22n
* bit 3: buffer on vreg, 0..VDD in -> g3 0..vreg (R1)
Nb31n b3x b3 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb31p b3x b3 vreg vreg pmos_rvt nfin=2 l=20n            $ bit 3 buffer on vreg (R1), pair of Nb31n
Nb32n g3 b3x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb32p g3 b3x vreg vreg pmos_rvt nfin=4 l=20n            $ bit 3 buffer on vreg (R1), pair of Nb32n
* bit 4: buffer on vreg, 0..VDD in -> g4 0..vreg (R1)
Nb41n b4x b4 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb41p b4x b4 vreg vreg pmos_rvt nfin=2 l=20n            $ bit 4 buffer on vreg (R1), pair of Nb41n
Nb42n g4 b4x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb42p g4 b4x vreg vreg pmos_rvt nfin=4 l=20n            $ bit 4 buffer on vreg (R1), pair of Nb42n
* node p0
Cb0p0 p0 m0p0 {1*CU*cfac}                        $ bit 0: one unit
Ns0p0 m0p0 g0 vss vss nmos_slvt nfin=16 l=20n   $ switch, fins ~ C: R_on*C equal over the bits
Nu0p0 m0p0 g0 vreg vreg pmos_rvt nfin=1 l=20n   $ off-state plate pull-up, 1 rvt fin: weak (R*C >> period)
Cb1p0 p0 m1p0 {2*CU*cfac}                        $ bit 1: 2 units, binary weight
Ns1p0 m1p0 g1 vss vss nmos_slvt nfin=32 l=20n           $ bit 1 switch, 32 slvt fins ~ C: equal R_on C over the bits
Nu1p0 m1p0 g1 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb2p0 p0 m2p0 {4*CU*cfac}                        $ bit 2: 4 units, binary weight
Ns2p0 m2p0 g2 vss vss nmos_slvt nfin=64 l=20n           $ bit 2 switch, 64 slvt fins ~ C: equal R_on C over the bits
Nu2p0 m2p0 g2 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb3p0 p0 m3p0 {8*CU*cfac}                        $ bit 3: 8 units, binary weight
Ns3p0 m3p0 g3 vss vss nmos_slvt nfin=128 l=20n          $ bit 3 switch, 128 slvt fins ~ C: equal R_on C over the bits
Nu3p0 m3p0 g3 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb4p0 p0 m4p0 {16*CU*cfac}                       $ bit 4: 16 units, binary weight
Ns4p0 m4p0 g4 vss vss nmos_slvt nfin=256 l=20n          $ bit 4 switch, 256 slvt fins ~ C: equal R_on C over the bits
Nu4p0 m4p0 g4 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
* node p1
Cb0p1 p1 m0p1 {1*CU*cfac}                        $ as Cb0p0: every node alike
Ns0p1 m0p1 g0 vss vss nmos_slvt nfin=16 l=20n           $ bit 0 switch, 16 slvt fins ~ C: equal R_on C over the bits
Nu0p1 m0p1 g0 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb1p1 p1 m1p1 {2*CU*cfac}                        $ as Cb1p0: every node alike
Ns1p1 m1p1 g1 vss vss nmos_slvt nfin=32 l=20n           $ bit 1 switch, 32 slvt fins ~ C: equal R_on C over the bits
Nu1p1 m1p1 g1 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb2p1 p1 m2p1 {4*CU*cfac}                        $ as Cb2p0: every node alike
Ns2p1 m2p1 g2 vss vss nmos_slvt nfin=64 l=20n           $ bit 2 switch, 64 slvt fins ~ C: equal R_on C over the bits
Nu2p1 m2p1 g2 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb3p1 p1 m3p1 {8*CU*cfac}                        $ as Cb3p0: every node alike
Ns3p1 m3p1 g3 vss vss nmos_slvt nfin=128 l=20n          $ bit 3 switch, 128 slvt fins ~ C: equal R_on C over the bits
Nu3p1 m3p1 g3 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb4p1 p1 m4p1 {16*CU*cfac}                       $ as Cb4p0: every node alike
Ns4p1 m4p1 g4 vss vss nmos_slvt nfin=256 l=20n          $ bit 4 switch, 256 slvt fins ~ C: equal R_on C over the bits
Nu4p1 m4p1 g4 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
* node p2
Cb0p2 p2 m0p2 {1*CU*cfac}                        $ as Cb0p0: every node alike
Ns0p2 m0p2 g0 vss vss nmos_slvt nfin=16 l=20n           $ bit 0 switch, 16 slvt fins ~ C: equal R_on C over the bits
Nu0p2 m0p2 g0 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb1p2 p2 m1p2 {2*CU*cfac}                        $ as Cb1p0: every node alike
Ns1p2 m1p2 g1 vss vss nmos_slvt nfin=32 l=20n           $ bit 1 switch, 32 slvt fins ~ C: equal R_on C over the bits
Nu1p2 m1p2 g1 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb2p2 p2 m2p2 {4*CU*cfac}                        $ as Cb2p0: every node alike
Ns2p2 m2p2 g2 vss vss nmos_slvt nfin=64 l=20n           $ bit 2 switch, 64 slvt fins ~ C: equal R_on C over the bits
Nu2p2 m2p2 g2 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb3p2 p2 m3p2 {8*CU*cfac}                        $ as Cb3p0: every node alike
Ns3p2 m3p2 g3 vss vss nmos_slvt nfin=128 l=20n          $ bit 3 switch, 128 slvt fins ~ C: equal R_on C over the bits
Nu3p2 m3p2 g3 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb4p2 p2 m4p2 {16*CU*cfac}                       $ as Cb4p0: every node alike
Ns4p2 m4p2 g4 vss vss nmos_slvt nfin=256 l=20n          $ bit 4 switch, 256 slvt fins ~ C: equal R_on C over the bits
Nu4p2 m4p2 g4 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
* node p3
Cb0p3 p3 m0p3 {1*CU*cfac}                        $ as Cb0p0: every node alike
Ns0p3 m0p3 g0 vss vss nmos_slvt nfin=16 l=20n           $ bit 0 switch, 16 slvt fins ~ C: equal R_on C over the bits
Nu0p3 m0p3 g0 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb1p3 p3 m1p3 {2*CU*cfac}                        $ as Cb1p0: every node alike
Ns1p3 m1p3 g1 vss vss nmos_slvt nfin=32 l=20n           $ bit 1 switch, 32 slvt fins ~ C: equal R_on C over the bits
Nu1p3 m1p3 g1 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb2p3 p3 m2p3 {4*CU*cfac}                        $ as Cb2p0: every node alike
Ns2p3 m2p3 g2 vss vss nmos_slvt nfin=64 l=20n           $ bit 2 switch, 64 slvt fins ~ C: equal R_on C over the bits
Nu2p3 m2p3 g2 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb3p3 p3 m3p3 {8*CU*cfac}                        $ as Cb3p0: every node alike
Ns3p3 m3p3 g3 vss vss nmos_slvt nfin=128 l=20n          $ bit 3 switch, 128 slvt fins ~ C: equal R_on C over the bits
Nu3p3 m3p3 g3 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb4p3 p3 m4p3 {16*CU*cfac}                       $ as Cb4p0: every node alike
Ns4p3 m4p3 g4 vss vss nmos_slvt nfin=256 l=20n          $ bit 4 switch, 256 slvt fins ~ C: equal R_on C over the bits
Nu4p3 m4p3 g4 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
* node n0
Cb0n0 n0 m0n0 {1*CU*cfac}                        $ as Cb0p0: every node alike
Ns0n0 m0n0 g0 vss vss nmos_slvt nfin=16 l=20n           $ bit 0 switch, 16 slvt fins ~ C: equal R_on C over the bits
Nu0n0 m0n0 g0 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb1n0 n0 m1n0 {2*CU*cfac}                        $ as Cb1p0: every node alike
Ns1n0 m1n0 g1 vss vss nmos_slvt nfin=32 l=20n           $ bit 1 switch, 32 slvt fins ~ C: equal R_on C over the bits
Nu1n0 m1n0 g1 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb2n0 n0 m2n0 {4*CU*cfac}                        $ as Cb2p0: every node alike
Ns2n0 m2n0 g2 vss vss nmos_slvt nfin=64 l=20n           $ bit 2 switch, 64 slvt fins ~ C: equal R_on C over the bits
Nu2n0 m2n0 g2 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb3n0 n0 m3n0 {8*CU*cfac}                        $ as Cb3p0: every node alike
Ns3n0 m3n0 g3 vss vss nmos_slvt nfin=128 l=20n          $ bit 3 switch, 128 slvt fins ~ C: equal R_on C over the bits
Nu3n0 m3n0 g3 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb4n0 n0 m4n0 {16*CU*cfac}                       $ as Cb4p0: every node alike
Ns4n0 m4n0 g4 vss vss nmos_slvt nfin=256 l=20n          $ bit 4 switch, 256 slvt fins ~ C: equal R_on C over the bits
Nu4n0 m4n0 g4 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
* node n1
Cb0n1 n1 m0n1 {1*CU*cfac}                        $ as Cb0p0: every node alike
Ns0n1 m0n1 g0 vss vss nmos_slvt nfin=16 l=20n           $ bit 0 switch, 16 slvt fins ~ C: equal R_on C over the bits
Nu0n1 m0n1 g0 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb1n1 n1 m1n1 {2*CU*cfac}                        $ as Cb1p0: every node alike
Ns1n1 m1n1 g1 vss vss nmos_slvt nfin=32 l=20n           $ bit 1 switch, 32 slvt fins ~ C: equal R_on C over the bits
Nu1n1 m1n1 g1 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb2n1 n1 m2n1 {4*CU*cfac}                        $ as Cb2p0: every node alike
Ns2n1 m2n1 g2 vss vss nmos_slvt nfin=64 l=20n           $ bit 2 switch, 64 slvt fins ~ C: equal R_on C over the bits
Nu2n1 m2n1 g2 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb3n1 n1 m3n1 {8*CU*cfac}                        $ as Cb3p0: every node alike
Ns3n1 m3n1 g3 vss vss nmos_slvt nfin=128 l=20n          $ bit 3 switch, 128 slvt fins ~ C: equal R_on C over the bits
Nu3n1 m3n1 g3 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb4n1 n1 m4n1 {16*CU*cfac}                       $ as Cb4p0: every node alike
Ns4n1 m4n1 g4 vss vss nmos_slvt nfin=256 l=20n          $ bit 4 switch, 256 slvt fins ~ C: equal R_on C over the bits
Nu4n1 m4n1 g4 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
* node n2
Cb0n2 n2 m0n2 {1*CU*cfac}                        $ as Cb0p0: every node alike
Ns0n2 m0n2 g0 vss vss nmos_slvt nfin=16 l=20n           $ bit 0 switch, 16 slvt fins ~ C: equal R_on C over the bits
Nu0n2 m0n2 g0 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb1n2 n2 m1n2 {2*CU*cfac}                        $ as Cb1p0: every node alike
Ns1n2 m1n2 g1 vss vss nmos_slvt nfin=32 l=20n           $ bit 1 switch, 32 slvt fins ~ C: equal R_on C over the bits
Nu1n2 m1n2 g1 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb2n2 n2 m2n2 {4*CU*cfac}                        $ as Cb2p0: every node alike
Ns2n2 m2n2 g2 vss vss nmos_slvt nfin=64 l=20n           $ bit 2 switch, 64 slvt fins ~ C: equal R_on C over the bits
Nu2n2 m2n2 g2 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb3n2 n2 m3n2 {8*CU*cfac}                        $ as Cb3p0: every node alike
Ns3n2 m3n2 g3 vss vss nmos_slvt nfin=128 l=20n          $ bit 3 switch, 128 slvt fins ~ C: equal R_on C over the bits
Nu3n2 m3n2 g3 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb4n2 n2 m4n2 {16*CU*cfac}                       $ as Cb4p0: every node alike
Ns4n2 m4n2 g4 vss vss nmos_slvt nfin=256 l=20n          $ bit 4 switch, 256 slvt fins ~ C: equal R_on C over the bits
Nu4n2 m4n2 g4 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
* node n3
Cb0n3 n3 m0n3 {1*CU*cfac}                        $ as Cb0p0: every node alike
Ns0n3 m0n3 g0 vss vss nmos_slvt nfin=16 l=20n           $ bit 0 switch, 16 slvt fins ~ C: equal R_on C over the bits
Nu0n3 m0n3 g0 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb1n3 n3 m1n3 {2*CU*cfac}                        $ as Cb1p0: every node alike
Ns1n3 m1n3 g1 vss vss nmos_slvt nfin=32 l=20n           $ bit 1 switch, 32 slvt fins ~ C: equal R_on C over the bits
Nu1n3 m1n3 g1 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb2n3 n3 m2n3 {4*CU*cfac}                        $ as Cb2p0: every node alike
Ns2n3 m2n3 g2 vss vss nmos_slvt nfin=64 l=20n           $ bit 2 switch, 64 slvt fins ~ C: equal R_on C over the bits
Nu2n3 m2n3 g2 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb3n3 n3 m3n3 {8*CU*cfac}                        $ as Cb3p0: every node alike
Ns3n3 m3n3 g3 vss vss nmos_slvt nfin=128 l=20n          $ bit 3 switch, 128 slvt fins ~ C: equal R_on C over the bits
Nu3n3 m3n3 g3 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
Cb4n3 n3 m4n3 {16*CU*cfac}                       $ as Cb4p0: every node alike
Ns4n3 m4n3 g4 vss vss nmos_slvt nfin=256 l=20n          $ bit 4 switch, 256 slvt fins ~ C: equal R_on C over the bits
Nu4n3 m4n3 g4 vreg vreg pmos_rvt nfin=1 l=20n           $ off-state plate pull-up, 1 rvt fin: weak (R C >> period)
* wire loads on the internal nets
Cw_b0x b0x vss {cwire*cfac}
Cw_g0 g0 vss {cwire*cfac}
Cw_b1x b1x vss {cwire*cfac}
Cw_g1 g1 vss {cwire*cfac}
Cw_b2x b2x vss {cwire*cfac}
Cw_g2 g2 vss {cwire*cfac}
Cw_b3x b3x vss {cwire*cfac}
Cw_g3 g3 vss {cwire*cfac}
Cw_b4x b4x vss {cwire*cfac}
Cw_g4 g4 vss {cwire*cfac}
Cw_m0p0 m0p0 vss {cwire*cfac}
Cw_m1p0 m1p0 vss {cwire*cfac}
Cw_m2p0 m2p0 vss {cwire*cfac}
Cw_m3p0 m3p0 vss {cwire*cfac}
Cw_m4p0 m4p0 vss {cwire*cfac}
Cw_m0p1 m0p1 vss {cwire*cfac}
Cw_m1p1 m1p1 vss {cwire*cfac}
Cw_m2p1 m2p1 vss {cwire*cfac}
Cw_m3p1 m3p1 vss {cwire*cfac}
Cw_m4p1 m4p1 vss {cwire*cfac}
Cw_m0p2 m0p2 vss {cwire*cfac}
Cw_m1p2 m1p2 vss {cwire*cfac}
Cw_m2p2 m2p2 vss {cwire*cfac}
Cw_m3p2 m3p2 vss {cwire*cfac}
Cw_m4p2 m4p2 vss {cwire*cfac}
Cw_m0p3 m0p3 vss {cwire*cfac}
Cw_m1p3 m1p3 vss {cwire*cfac}
Cw_m2p3 m2p3 vss {cwire*cfac}
Cw_m3p3 m3p3 vss {cwire*cfac}
Cw_m4p3 m4p3 vss {cwire*cfac}
Cw_m0n0 m0n0 vss {cwire*cfac}
Cw_m1n0 m1n0 vss {cwire*cfac}
Cw_m2n0 m2n0 vss {cwire*cfac}
Cw_m3n0 m3n0 vss {cwire*cfac}
Cw_m4n0 m4n0 vss {cwire*cfac}
Cw_m0n1 m0n1 vss {cwire*cfac}
Cw_m1n1 m1n1 vss {cwire*cfac}
Cw_m2n1 m2n1 vss {cwire*cfac}
Cw_m3n1 m3n1 vss {cwire*cfac}
Cw_m4n1 m4n1 vss {cwire*cfac}
Cw_m0n2 m0n2 vss {cwire*cfac}
Cw_m1n2 m1n2 vss {cwire*cfac}
Cw_m2n2 m2n2 vss {cwire*cfac}
Cw_m3n2 m3n2 vss {cwire*cfac}
Cw_m4n2 m4n2 vss {cwire*cfac}
Cw_m0n3 m0n3 vss {cwire*cfac}
Cw_m1n3 m1n3 vss {cwire*cfac}
Cw_m2n3 m2n3 vss {cwire*cfac}
Cw_m3n3 m3n3 vss {cwire*cfac}
Cw_m4n3 m4n3 vss {cwire*cfac}
.ends bandbank
