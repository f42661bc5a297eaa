* bandbank: 5-bit binary-weighted switched MOS-capacitor bank, identical on the eight ring nodes.
* ports: p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg vss
* Bit k adds 2^k unit capacitors to every node through an NMOS switch to vss; higher code =
* more capacitance = lower frequency (32 bands, b4 the MSB). The bits come from 0..VDD logic
* and are buffered on vreg here (R1), so the switch gates swing 0..vreg and VDD does not reach
* the ring through the switches' resistance. While a bit is off, a weak PMOS holds the
* capacitor's plate at vreg, so the plate never swings below vss and the off switch stays off.
* Unit: an NMOS gate capacitor (slvt, gate on the ring node, channel on the plate), the same
* kind as the ring's own node load, so the bank's step tracks the node over the corners (an
* ideal unit follows cfac, 1.2 at ss_hot and 0.8 at ff_cold, while the ring's MOS load grows at
* ff: the top step was 1.8 times larger at ss_hot than at ff_cold, and 5 binary bits could not
* hold both band_step and the range). 180 fins: about 6.6 fF at ss_hot, 8.8 fF at ff_cold (scaled
* from 200 fins under the ring's swing); 200 fins left the top step at 0.147 V at ff_cold, 100 C,
* where the ring's gain is lowest. See
* doc/failures/bandbank-overlap-vs-range.md.
* Switches: slvt, 8 fins a unit, so R_on*C is the same for every bit.
* Pull-ups: one rvt fin; for bits 0-2 a resistor in series, so that R*C of the off plate is as
* long for the small bits as for the large ones (a bare fin on bit 0 left a quarter of its
* capacitance on the node while off at ff_cold: bit 0 counted 0.74 of a unit).
.subckt bandbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg vss

* bit 0: buffer on vreg, 0..VDD in -> g0 0..vreg (R1)
Nb01n b0x b0 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb01p b0x b0 vreg vreg pmos_rvt nfin=2 l=20n    $ pair of the device above
Nb02n g0 b0x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb02p g0 b0x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
* bit 1: buffer on vreg, 0..VDD in -> g1 0..vreg (R1)
Nb11n b1x b1 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb11p b1x b1 vreg vreg pmos_rvt nfin=2 l=20n    $ pair of the device above
Nb12n g1 b1x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb12p g1 b1x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
* bit 2: buffer on vreg, 0..VDD in -> g2 0..vreg (R1)
Nb21n b2x b2 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb21p b2x b2 vreg vreg pmos_rvt nfin=2 l=20n    $ pair of the device above
Nb22n g2 b2x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb22p g2 b2x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
* bit 3: buffer on vreg, 0..VDD in -> g3 0..vreg (R1)
Nb31n b3x b3 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb31p b3x b3 vreg vreg pmos_rvt nfin=2 l=20n    $ pair of the device above
Nb32n g3 b3x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb32p g3 b3x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
* bit 4: buffer on vreg, 0..VDD in -> g4 0..vreg (R1)
Nb41n b4x b4 vss vss nmos_rvt nfin=2 l=20n      $ rvt input: PMOS off at b=VDD>vreg
Nb41p b4x b4 vreg vreg pmos_rvt nfin=2 l=20n    $ pair of the device above
Nb42n g4 b4x vss vss nmos_rvt nfin=4 l=20n      $ static gate load, no speed needed
Nb42p g4 b4x vreg vreg pmos_rvt nfin=4 l=20n    $ pair of the device above
* node p0
Nc0p0 m0p0 p0 m0p0 m0p0 nmos_slvt nfin=180 l=20n   $ unit: gate on the node, channel on the plate; 180 fins set the top step
Ns0p0 m0p0 g0 vss vss nmos_slvt nfin=8 l=20n      $ switch, 8 fins a unit: R_on*C equal over the bits
Rq0p0 m0p0 q0p0 {48k*rfac}                    $ pull-up resistor: R*C of the off plate >> period, as on the large bits
Nu0p0 q0p0 g0 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc1p0 m1p0 p0 m1p0 m1p0 nmos_slvt nfin=360 l=20n   $ bit 1: 2 units of 180 fins
Ns1p0 m1p0 g1 vss vss nmos_slvt nfin=16 l=20n      $ bit 1 switch, 16 fins: R_on*C equal over the bits
Rq1p0 m1p0 q1p0 {24k*rfac}                    $ bit 1 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu1p0 q1p0 g1 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc2p0 m2p0 p0 m2p0 m2p0 nmos_slvt nfin=720 l=20n   $ bit 2: 4 units of 180 fins
Ns2p0 m2p0 g2 vss vss nmos_slvt nfin=32 l=20n      $ bit 2 switch, 32 fins: R_on*C equal over the bits
Rq2p0 m2p0 q2p0 {12k*rfac}                    $ bit 2 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu2p0 q2p0 g2 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc3p0 m3p0 p0 m3p0 m3p0 nmos_slvt nfin=1440 l=20n   $ bit 3: 8 units of 180 fins
Ns3p0 m3p0 g3 vss vss nmos_slvt nfin=64 l=20n      $ bit 3 switch, 64 fins: R_on*C equal over the bits
Nu3p0 m3p0 g3 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 8 units
Nc4p0 m4p0 p0 m4p0 m4p0 nmos_slvt nfin=2880 l=20n   $ bit 4: 16 units of 180 fins
Ns4p0 m4p0 g4 vss vss nmos_slvt nfin=128 l=20n      $ bit 4 switch, 128 fins: R_on*C equal over the bits
Nu4p0 m4p0 g4 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 16 units
* node p1
Nc0p1 m0p1 p1 m0p1 m0p1 nmos_slvt nfin=180 l=20n   $ bit 0: 1 units of 180 fins
Ns0p1 m0p1 g0 vss vss nmos_slvt nfin=8 l=20n      $ bit 0 switch, 8 fins: R_on*C equal over the bits
Rq0p1 m0p1 q0p1 {48k*rfac}                    $ bit 0 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu0p1 q0p1 g0 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc1p1 m1p1 p1 m1p1 m1p1 nmos_slvt nfin=360 l=20n   $ bit 1: 2 units of 180 fins
Ns1p1 m1p1 g1 vss vss nmos_slvt nfin=16 l=20n      $ bit 1 switch, 16 fins: R_on*C equal over the bits
Rq1p1 m1p1 q1p1 {24k*rfac}                    $ bit 1 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu1p1 q1p1 g1 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc2p1 m2p1 p1 m2p1 m2p1 nmos_slvt nfin=720 l=20n   $ bit 2: 4 units of 180 fins
Ns2p1 m2p1 g2 vss vss nmos_slvt nfin=32 l=20n      $ bit 2 switch, 32 fins: R_on*C equal over the bits
Rq2p1 m2p1 q2p1 {12k*rfac}                    $ bit 2 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu2p1 q2p1 g2 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc3p1 m3p1 p1 m3p1 m3p1 nmos_slvt nfin=1440 l=20n   $ bit 3: 8 units of 180 fins
Ns3p1 m3p1 g3 vss vss nmos_slvt nfin=64 l=20n      $ bit 3 switch, 64 fins: R_on*C equal over the bits
Nu3p1 m3p1 g3 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 8 units
Nc4p1 m4p1 p1 m4p1 m4p1 nmos_slvt nfin=2880 l=20n   $ bit 4: 16 units of 180 fins
Ns4p1 m4p1 g4 vss vss nmos_slvt nfin=128 l=20n      $ bit 4 switch, 128 fins: R_on*C equal over the bits
Nu4p1 m4p1 g4 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 16 units
* node p2
Nc0p2 m0p2 p2 m0p2 m0p2 nmos_slvt nfin=180 l=20n   $ bit 0: 1 units of 180 fins
Ns0p2 m0p2 g0 vss vss nmos_slvt nfin=8 l=20n      $ bit 0 switch, 8 fins: R_on*C equal over the bits
Rq0p2 m0p2 q0p2 {48k*rfac}                    $ bit 0 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu0p2 q0p2 g0 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc1p2 m1p2 p2 m1p2 m1p2 nmos_slvt nfin=360 l=20n   $ bit 1: 2 units of 180 fins
Ns1p2 m1p2 g1 vss vss nmos_slvt nfin=16 l=20n      $ bit 1 switch, 16 fins: R_on*C equal over the bits
Rq1p2 m1p2 q1p2 {24k*rfac}                    $ bit 1 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu1p2 q1p2 g1 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc2p2 m2p2 p2 m2p2 m2p2 nmos_slvt nfin=720 l=20n   $ bit 2: 4 units of 180 fins
Ns2p2 m2p2 g2 vss vss nmos_slvt nfin=32 l=20n      $ bit 2 switch, 32 fins: R_on*C equal over the bits
Rq2p2 m2p2 q2p2 {12k*rfac}                    $ bit 2 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu2p2 q2p2 g2 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc3p2 m3p2 p2 m3p2 m3p2 nmos_slvt nfin=1440 l=20n   $ bit 3: 8 units of 180 fins
Ns3p2 m3p2 g3 vss vss nmos_slvt nfin=64 l=20n      $ bit 3 switch, 64 fins: R_on*C equal over the bits
Nu3p2 m3p2 g3 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 8 units
Nc4p2 m4p2 p2 m4p2 m4p2 nmos_slvt nfin=2880 l=20n   $ bit 4: 16 units of 180 fins
Ns4p2 m4p2 g4 vss vss nmos_slvt nfin=128 l=20n      $ bit 4 switch, 128 fins: R_on*C equal over the bits
Nu4p2 m4p2 g4 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 16 units
* node p3
Nc0p3 m0p3 p3 m0p3 m0p3 nmos_slvt nfin=180 l=20n   $ bit 0: 1 units of 180 fins
Ns0p3 m0p3 g0 vss vss nmos_slvt nfin=8 l=20n      $ bit 0 switch, 8 fins: R_on*C equal over the bits
Rq0p3 m0p3 q0p3 {48k*rfac}                    $ bit 0 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu0p3 q0p3 g0 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc1p3 m1p3 p3 m1p3 m1p3 nmos_slvt nfin=360 l=20n   $ bit 1: 2 units of 180 fins
Ns1p3 m1p3 g1 vss vss nmos_slvt nfin=16 l=20n      $ bit 1 switch, 16 fins: R_on*C equal over the bits
Rq1p3 m1p3 q1p3 {24k*rfac}                    $ bit 1 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu1p3 q1p3 g1 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc2p3 m2p3 p3 m2p3 m2p3 nmos_slvt nfin=720 l=20n   $ bit 2: 4 units of 180 fins
Ns2p3 m2p3 g2 vss vss nmos_slvt nfin=32 l=20n      $ bit 2 switch, 32 fins: R_on*C equal over the bits
Rq2p3 m2p3 q2p3 {12k*rfac}                    $ bit 2 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu2p3 q2p3 g2 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc3p3 m3p3 p3 m3p3 m3p3 nmos_slvt nfin=1440 l=20n   $ bit 3: 8 units of 180 fins
Ns3p3 m3p3 g3 vss vss nmos_slvt nfin=64 l=20n      $ bit 3 switch, 64 fins: R_on*C equal over the bits
Nu3p3 m3p3 g3 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 8 units
Nc4p3 m4p3 p3 m4p3 m4p3 nmos_slvt nfin=2880 l=20n   $ bit 4: 16 units of 180 fins
Ns4p3 m4p3 g4 vss vss nmos_slvt nfin=128 l=20n      $ bit 4 switch, 128 fins: R_on*C equal over the bits
Nu4p3 m4p3 g4 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 16 units
* node n0
Nc0n0 m0n0 n0 m0n0 m0n0 nmos_slvt nfin=180 l=20n   $ bit 0: 1 units of 180 fins
Ns0n0 m0n0 g0 vss vss nmos_slvt nfin=8 l=20n      $ bit 0 switch, 8 fins: R_on*C equal over the bits
Rq0n0 m0n0 q0n0 {48k*rfac}                    $ bit 0 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu0n0 q0n0 g0 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc1n0 m1n0 n0 m1n0 m1n0 nmos_slvt nfin=360 l=20n   $ bit 1: 2 units of 180 fins
Ns1n0 m1n0 g1 vss vss nmos_slvt nfin=16 l=20n      $ bit 1 switch, 16 fins: R_on*C equal over the bits
Rq1n0 m1n0 q1n0 {24k*rfac}                    $ bit 1 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu1n0 q1n0 g1 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc2n0 m2n0 n0 m2n0 m2n0 nmos_slvt nfin=720 l=20n   $ bit 2: 4 units of 180 fins
Ns2n0 m2n0 g2 vss vss nmos_slvt nfin=32 l=20n      $ bit 2 switch, 32 fins: R_on*C equal over the bits
Rq2n0 m2n0 q2n0 {12k*rfac}                    $ bit 2 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu2n0 q2n0 g2 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc3n0 m3n0 n0 m3n0 m3n0 nmos_slvt nfin=1440 l=20n   $ bit 3: 8 units of 180 fins
Ns3n0 m3n0 g3 vss vss nmos_slvt nfin=64 l=20n      $ bit 3 switch, 64 fins: R_on*C equal over the bits
Nu3n0 m3n0 g3 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 8 units
Nc4n0 m4n0 n0 m4n0 m4n0 nmos_slvt nfin=2880 l=20n   $ bit 4: 16 units of 180 fins
Ns4n0 m4n0 g4 vss vss nmos_slvt nfin=128 l=20n      $ bit 4 switch, 128 fins: R_on*C equal over the bits
Nu4n0 m4n0 g4 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 16 units
* node n1
Nc0n1 m0n1 n1 m0n1 m0n1 nmos_slvt nfin=180 l=20n   $ bit 0: 1 units of 180 fins
Ns0n1 m0n1 g0 vss vss nmos_slvt nfin=8 l=20n      $ bit 0 switch, 8 fins: R_on*C equal over the bits
Rq0n1 m0n1 q0n1 {48k*rfac}                    $ bit 0 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu0n1 q0n1 g0 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc1n1 m1n1 n1 m1n1 m1n1 nmos_slvt nfin=360 l=20n   $ bit 1: 2 units of 180 fins
Ns1n1 m1n1 g1 vss vss nmos_slvt nfin=16 l=20n      $ bit 1 switch, 16 fins: R_on*C equal over the bits
Rq1n1 m1n1 q1n1 {24k*rfac}                    $ bit 1 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu1n1 q1n1 g1 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc2n1 m2n1 n1 m2n1 m2n1 nmos_slvt nfin=720 l=20n   $ bit 2: 4 units of 180 fins
Ns2n1 m2n1 g2 vss vss nmos_slvt nfin=32 l=20n      $ bit 2 switch, 32 fins: R_on*C equal over the bits
Rq2n1 m2n1 q2n1 {12k*rfac}                    $ bit 2 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu2n1 q2n1 g2 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc3n1 m3n1 n1 m3n1 m3n1 nmos_slvt nfin=1440 l=20n   $ bit 3: 8 units of 180 fins
Ns3n1 m3n1 g3 vss vss nmos_slvt nfin=64 l=20n      $ bit 3 switch, 64 fins: R_on*C equal over the bits
Nu3n1 m3n1 g3 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 8 units
Nc4n1 m4n1 n1 m4n1 m4n1 nmos_slvt nfin=2880 l=20n   $ bit 4: 16 units of 180 fins
Ns4n1 m4n1 g4 vss vss nmos_slvt nfin=128 l=20n      $ bit 4 switch, 128 fins: R_on*C equal over the bits
Nu4n1 m4n1 g4 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 16 units
* node n2
Nc0n2 m0n2 n2 m0n2 m0n2 nmos_slvt nfin=180 l=20n   $ bit 0: 1 units of 180 fins
Ns0n2 m0n2 g0 vss vss nmos_slvt nfin=8 l=20n      $ bit 0 switch, 8 fins: R_on*C equal over the bits
Rq0n2 m0n2 q0n2 {48k*rfac}                    $ bit 0 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu0n2 q0n2 g0 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc1n2 m1n2 n2 m1n2 m1n2 nmos_slvt nfin=360 l=20n   $ bit 1: 2 units of 180 fins
Ns1n2 m1n2 g1 vss vss nmos_slvt nfin=16 l=20n      $ bit 1 switch, 16 fins: R_on*C equal over the bits
Rq1n2 m1n2 q1n2 {24k*rfac}                    $ bit 1 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu1n2 q1n2 g1 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc2n2 m2n2 n2 m2n2 m2n2 nmos_slvt nfin=720 l=20n   $ bit 2: 4 units of 180 fins
Ns2n2 m2n2 g2 vss vss nmos_slvt nfin=32 l=20n      $ bit 2 switch, 32 fins: R_on*C equal over the bits
Rq2n2 m2n2 q2n2 {12k*rfac}                    $ bit 2 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu2n2 q2n2 g2 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc3n2 m3n2 n2 m3n2 m3n2 nmos_slvt nfin=1440 l=20n   $ bit 3: 8 units of 180 fins
Ns3n2 m3n2 g3 vss vss nmos_slvt nfin=64 l=20n      $ bit 3 switch, 64 fins: R_on*C equal over the bits
Nu3n2 m3n2 g3 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 8 units
Nc4n2 m4n2 n2 m4n2 m4n2 nmos_slvt nfin=2880 l=20n   $ bit 4: 16 units of 180 fins
Ns4n2 m4n2 g4 vss vss nmos_slvt nfin=128 l=20n      $ bit 4 switch, 128 fins: R_on*C equal over the bits
Nu4n2 m4n2 g4 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 16 units
* node n3
Nc0n3 m0n3 n3 m0n3 m0n3 nmos_slvt nfin=180 l=20n   $ bit 0: 1 units of 180 fins
Ns0n3 m0n3 g0 vss vss nmos_slvt nfin=8 l=20n      $ bit 0 switch, 8 fins: R_on*C equal over the bits
Rq0n3 m0n3 q0n3 {48k*rfac}                    $ bit 0 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu0n3 q0n3 g0 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc1n3 m1n3 n3 m1n3 m1n3 nmos_slvt nfin=360 l=20n   $ bit 1: 2 units of 180 fins
Ns1n3 m1n3 g1 vss vss nmos_slvt nfin=16 l=20n      $ bit 1 switch, 16 fins: R_on*C equal over the bits
Rq1n3 m1n3 q1n3 {24k*rfac}                    $ bit 1 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu1n3 q1n3 g1 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc2n3 m2n3 n3 m2n3 m2n3 nmos_slvt nfin=720 l=20n   $ bit 2: 4 units of 180 fins
Ns2n3 m2n3 g2 vss vss nmos_slvt nfin=32 l=20n      $ bit 2 switch, 32 fins: R_on*C equal over the bits
Rq2n3 m2n3 q2n3 {12k*rfac}                    $ bit 2 pull-up resistor, 48k/2^k: equal R*C on bits 0-2
Nu2n3 q2n3 g2 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin
Nc3n3 m3n3 n3 m3n3 m3n3 nmos_slvt nfin=1440 l=20n   $ bit 3: 8 units of 180 fins
Ns3n3 m3n3 g3 vss vss nmos_slvt nfin=64 l=20n      $ bit 3 switch, 64 fins: R_on*C equal over the bits
Nu3n3 m3n3 g3 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 8 units
Nc4n3 m4n3 n3 m4n3 m4n3 nmos_slvt nfin=2880 l=20n   $ bit 4: 16 units of 180 fins
Ns4n3 m4n3 g4 vss vss nmos_slvt nfin=128 l=20n      $ bit 4 switch, 128 fins: R_on*C equal over the bits
Nu4n3 m4n3 g4 vreg vreg pmos_rvt nfin=1 l=20n      $ off-state plate pull-up, 1 rvt fin: weak against 16 units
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
Cw_q0p0 q0p0 vss {cwire*cfac}
Cw_m1p0 m1p0 vss {cwire*cfac}
Cw_q1p0 q1p0 vss {cwire*cfac}
Cw_m2p0 m2p0 vss {cwire*cfac}
Cw_q2p0 q2p0 vss {cwire*cfac}
Cw_m3p0 m3p0 vss {cwire*cfac}
Cw_m4p0 m4p0 vss {cwire*cfac}
Cw_m0p1 m0p1 vss {cwire*cfac}
Cw_q0p1 q0p1 vss {cwire*cfac}
Cw_m1p1 m1p1 vss {cwire*cfac}
Cw_q1p1 q1p1 vss {cwire*cfac}
Cw_m2p1 m2p1 vss {cwire*cfac}
Cw_q2p1 q2p1 vss {cwire*cfac}
Cw_m3p1 m3p1 vss {cwire*cfac}
Cw_m4p1 m4p1 vss {cwire*cfac}
Cw_m0p2 m0p2 vss {cwire*cfac}
Cw_q0p2 q0p2 vss {cwire*cfac}
Cw_m1p2 m1p2 vss {cwire*cfac}
Cw_q1p2 q1p2 vss {cwire*cfac}
Cw_m2p2 m2p2 vss {cwire*cfac}
Cw_q2p2 q2p2 vss {cwire*cfac}
Cw_m3p2 m3p2 vss {cwire*cfac}
Cw_m4p2 m4p2 vss {cwire*cfac}
Cw_m0p3 m0p3 vss {cwire*cfac}
Cw_q0p3 q0p3 vss {cwire*cfac}
Cw_m1p3 m1p3 vss {cwire*cfac}
Cw_q1p3 q1p3 vss {cwire*cfac}
Cw_m2p3 m2p3 vss {cwire*cfac}
Cw_q2p3 q2p3 vss {cwire*cfac}
Cw_m3p3 m3p3 vss {cwire*cfac}
Cw_m4p3 m4p3 vss {cwire*cfac}
Cw_m0n0 m0n0 vss {cwire*cfac}
Cw_q0n0 q0n0 vss {cwire*cfac}
Cw_m1n0 m1n0 vss {cwire*cfac}
Cw_q1n0 q1n0 vss {cwire*cfac}
Cw_m2n0 m2n0 vss {cwire*cfac}
Cw_q2n0 q2n0 vss {cwire*cfac}
Cw_m3n0 m3n0 vss {cwire*cfac}
Cw_m4n0 m4n0 vss {cwire*cfac}
Cw_m0n1 m0n1 vss {cwire*cfac}
Cw_q0n1 q0n1 vss {cwire*cfac}
Cw_m1n1 m1n1 vss {cwire*cfac}
Cw_q1n1 q1n1 vss {cwire*cfac}
Cw_m2n1 m2n1 vss {cwire*cfac}
Cw_q2n1 q2n1 vss {cwire*cfac}
Cw_m3n1 m3n1 vss {cwire*cfac}
Cw_m4n1 m4n1 vss {cwire*cfac}
Cw_m0n2 m0n2 vss {cwire*cfac}
Cw_q0n2 q0n2 vss {cwire*cfac}
Cw_m1n2 m1n2 vss {cwire*cfac}
Cw_q1n2 q1n2 vss {cwire*cfac}
Cw_m2n2 m2n2 vss {cwire*cfac}
Cw_q2n2 q2n2 vss {cwire*cfac}
Cw_m3n2 m3n2 vss {cwire*cfac}
Cw_m4n2 m4n2 vss {cwire*cfac}
Cw_m0n3 m0n3 vss {cwire*cfac}
Cw_q0n3 q0n3 vss {cwire*cfac}
Cw_m1n3 m1n3 vss {cwire*cfac}
Cw_q1n3 q1n3 vss {cwire*cfac}
Cw_m2n3 m2n3 vss {cwire*cfac}
Cw_q2n3 q2n3 vss {cwire*cfac}
Cw_m3n3 m3n3 vss {cwire*cfac}
Cw_m4n3 m4n3 vss {cwire*cfac}
.ends bandbank
