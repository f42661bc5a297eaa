* Divide-by-6 to 9
.subckt divn clk m1 m0 rstb out vreg vdd vss
* --- clock buffer (on vreg) ---
Ncp1 ckb clk vreg vreg pmos_rvt nfin=3 l=20n   $ input: a light load for div2's q
Ncn1 ckb clk vss  vss  nmos_rvt nfin=3 l=20n   $ as Ncp1
Ncp2 ck  ckb vreg vreg pmos_rvt nfin=8 l=20n   $ drives 5 flops' clock gates (about 40 fins): FO 5
Ncn2 ck  ckb vss  vss  nmos_rvt nfin=8 l=20n   $ as Ncp2
* --- control inputs from VDD logic, into vreg levels ---
Nm1p m1b m1 vreg vreg pmos_rvt nfin=1 l=20n    $ static: smallest device
Nm1n m1b m1 vss  vss  nmos_rvt nfin=1 l=20n    $ static, as Nm1p
Nm0p m0b m0 vreg vreg pmos_rvt nfin=1 l=20n    $ static, as Nm1p
Nm0n m0b m0 vss  vss  nmos_rvt nfin=1 l=20n    $ static, as Nm1p
Nrp  rst rstb vreg vreg pmos_rvt nfin=2 l=20n  $ rst = not rstb on vreg; 2 fins to clear D0 promptly
Nrn  rst rstb vss  vss  nmos_rvt nfin=2 l=20n  $ as Nrp
* e3 = m1 + m0 = nand(m1b, m0b)
Ne3p1 e3 m1b vreg vreg pmos_rvt nfin=1 l=20n   $ static decode
Ne3p2 e3 m0b vreg vreg pmos_rvt nfin=1 l=20n   $ static decode
Ne3n1 e3 m1b se3 vss nmos_rvt nfin=1 l=20n     $ static decode
Ne3n2 se3 m0b vss vss nmos_rvt nfin=1 l=20n    $ static decode
* e4 = m1 . m0 = nor(m1b, m0b)
Ne4p1 se4 m1b vreg vreg pmos_rvt nfin=1 l=20n  $ static decode
Ne4p2 e4 m0b se4 vreg pmos_rvt nfin=1 l=20n    $ static decode
Ne4n1 e4 m1b vss vss nmos_rvt nfin=1 l=20n     $ static decode
Ne4n2 e4 m0b vss vss nmos_rvt nfin=1 l=20n     $ static decode
* --- feedback gate: d0 = not(rst + Q2.m1b + Q3.e3 + Q4.e4) ---
* pull-down: four branches; pull-up: four series groups (rst alone, then three parallel pairs).
* The series pull-up is the slow side; it has a whole clock period (360 ps at 2.75 GHz).
Nfn0  d0 rst vss vss nmos_rvt nfin=1 l=20n     $ reset branch, static
Nfn2a d0 q2 f2 vss nmos_rvt nfin=2 l=20n       $ 2-high stacks, 2 fins: d0 loads only one flop input
Nfn2b f2 m1b vss vss nmos_rvt nfin=2 l=20n     $ enable of the Q2 tap, as Nfn2a
Nfn3a d0 q3 f3 vss nmos_rvt nfin=2 l=20n       $ as Nfn2a, Q3 tap
Nfn3b f3 e3 vss vss nmos_rvt nfin=2 l=20n      $ enable of the Q3 tap, as Nfn2a
Nfn4a d0 q4 f4 vss nmos_rvt nfin=2 l=20n       $ as Nfn2a, Q4 tap
Nfn4b f4 e4 vss vss nmos_rvt nfin=2 l=20n      $ enable of the Q4 tap, as Nfn2a
Nfp0  g1 rst vreg vreg pmos_rvt nfin=4 l=20n   $ 4-high pull-up stack: 4 fins each
Nfp2a g2 q2 g1 vreg pmos_rvt nfin=4 l=20n      $ Q2 group, as Nfp0
Nfp2b g2 m1b g1 vreg pmos_rvt nfin=4 l=20n     $ Q2 group (enable), as Nfp0
Nfp3a g3 q3 g2 vreg pmos_rvt nfin=4 l=20n      $ Q3 group, as Nfp0
Nfp3b g3 e3 g2 vreg pmos_rvt nfin=4 l=20n      $ Q3 group (enable), as Nfp0
Nfp4a d0 q4 g3 vreg pmos_rvt nfin=4 l=20n      $ Q4 group, as Nfp0
Nfp4b d0 e4 g3 vreg pmos_rvt nfin=4 l=20n      $ Q4 group (enable), as Nfp0

* flop 0: TSPC, x0 = not d0 after the rising edge, q0 = not x0
Nf0p1 s0a d0 vreg vreg pmos_rvt nfin=2 l=20n   $ stage 1 series pair: 2 fins, 2.25-2.75 GHz clock
Nf0p2 a0 ck s0a vreg pmos_rvt nfin=2 l=20n    $ stage 1 clocked, as Nf0p1
Nf0n1 a0 d0 vss vss nmos_rvt nfin=1 l=20n      $ stage 1 pull-down: one device against the series p pair
Nf0p3 b0 ck vreg vreg pmos_rvt nfin=1 l=20n     $ stage 2 precharge, a whole half period
Nf0n2 b0 a0 s0b vss nmos_rvt nfin=2 l=20n   $ stage 2 evaluation stack, 2 fins for the same clock as Nf0p1
Nf0n3 s0b ck vss vss nmos_rvt nfin=2 l=20n      $ stage 2 clocked foot, as Nf0n2
Nf0p4 x0 b0 vreg vreg pmos_rvt nfin=2 l=20n   $ stage 3 pull-up, 2 fins for the same clock as Nf0p1
Nf0n4 x0 ck s0c vss nmos_rvt nfin=2 l=20n     $ stage 3 clocked pull-down pair, as Nf0n2
Nf0n5 s0c b0 vss vss nmos_rvt nfin=2 l=20n    $ stage 3 pull-down pair, as Nf0n4
Nf0p5 q0 x0 vreg vreg pmos_rvt nfin=3 l=20n   $ output inverter: q0 drives flop 1 and the shifter's 7 fins
Nf0n6 q0 x0 vss vss nmos_rvt nfin=3 l=20n     $ as Nf0p5
* flop 1: TSPC, x1 = not q0 after the rising edge, q1 = not x1
Nf1p1 s1a q0 vreg vreg pmos_rvt nfin=2 l=20n   $ stage 1 series pair, as Nf0p1
Nf1p2 a1 ck s1a vreg pmos_rvt nfin=2 l=20n    $ stage 1 clocked, as Nf0p2
Nf1n1 a1 q0 vss vss nmos_rvt nfin=1 l=20n      $ stage 1 pull-down, as Nf0n1
Nf1p3 b1 ck vreg vreg pmos_rvt nfin=1 l=20n     $ stage 2 precharge, as Nf0p3
Nf1n2 b1 a1 s1b vss nmos_rvt nfin=2 l=20n   $ stage 2 evaluation stack, as Nf0n2
Nf1n3 s1b ck vss vss nmos_rvt nfin=2 l=20n      $ stage 2 clocked foot, as Nf0n3
Nf1p4 x1 b1 vreg vreg pmos_rvt nfin=2 l=20n   $ stage 3 pull-up, as Nf0p4
Nf1n4 x1 ck s1c vss nmos_rvt nfin=2 l=20n     $ stage 3 clocked pull-down pair, as Nf0n4
Nf1n5 s1c b1 vss vss nmos_rvt nfin=2 l=20n    $ stage 3 pull-down pair, as Nf0n5
Nf1p5 q1 x1 vreg vreg pmos_rvt nfin=2 l=20n   $ output inverter: drives the next flop and feedback gate
Nf1n6 q1 x1 vss vss nmos_rvt nfin=2 l=20n     $ as Nf1p5
* flop 2: TSPC, x2 = not q1 after the rising edge, q2 = not x2
Nf2p1 s2a q1 vreg vreg pmos_rvt nfin=2 l=20n   $ stage 1 series pair, as Nf0p1
Nf2p2 a2 ck s2a vreg pmos_rvt nfin=2 l=20n    $ stage 1 clocked, as Nf0p2
Nf2n1 a2 q1 vss vss nmos_rvt nfin=1 l=20n      $ stage 1 pull-down, as Nf0n1
Nf2p3 b2 ck vreg vreg pmos_rvt nfin=1 l=20n     $ stage 2 precharge, as Nf0p3
Nf2n2 b2 a2 s2b vss nmos_rvt nfin=2 l=20n   $ stage 2 evaluation stack, as Nf0n2
Nf2n3 s2b ck vss vss nmos_rvt nfin=2 l=20n      $ stage 2 clocked foot, as Nf0n3
Nf2p4 x2 b2 vreg vreg pmos_rvt nfin=2 l=20n   $ stage 3 pull-up, as Nf0p4
Nf2n4 x2 ck s2c vss nmos_rvt nfin=2 l=20n     $ stage 3 clocked pull-down pair, as Nf0n4
Nf2n5 s2c b2 vss vss nmos_rvt nfin=2 l=20n    $ stage 3 pull-down pair, as Nf0n5
Nf2p5 q2 x2 vreg vreg pmos_rvt nfin=2 l=20n   $ output inverter: drives the next flop and feedback gate
Nf2n6 q2 x2 vss vss nmos_rvt nfin=2 l=20n     $ as Nf2p5
* flop 3: TSPC, x3 = not q2 after the rising edge, q3 = not x3
Nf3p1 s3a q2 vreg vreg pmos_rvt nfin=2 l=20n   $ stage 1 series pair, as Nf0p1
Nf3p2 a3 ck s3a vreg pmos_rvt nfin=2 l=20n    $ stage 1 clocked, as Nf0p2
Nf3n1 a3 q2 vss vss nmos_rvt nfin=1 l=20n      $ stage 1 pull-down, as Nf0n1
Nf3p3 b3 ck vreg vreg pmos_rvt nfin=1 l=20n     $ stage 2 precharge, as Nf0p3
Nf3n2 b3 a3 s3b vss nmos_rvt nfin=2 l=20n   $ stage 2 evaluation stack, as Nf0n2
Nf3n3 s3b ck vss vss nmos_rvt nfin=2 l=20n      $ stage 2 clocked foot, as Nf0n3
Nf3p4 x3 b3 vreg vreg pmos_rvt nfin=2 l=20n   $ stage 3 pull-up, as Nf0p4
Nf3n4 x3 ck s3c vss nmos_rvt nfin=2 l=20n     $ stage 3 clocked pull-down pair, as Nf0n4
Nf3n5 s3c b3 vss vss nmos_rvt nfin=2 l=20n    $ stage 3 pull-down pair, as Nf0n5
Nf3p5 q3 x3 vreg vreg pmos_rvt nfin=2 l=20n   $ output inverter: drives the next flop and feedback gate
Nf3n6 q3 x3 vss vss nmos_rvt nfin=2 l=20n     $ as Nf3p5
* flop 4: TSPC, x4 = not q3 after the rising edge, q4 = not x4
Nf4p1 s4a q3 vreg vreg pmos_rvt nfin=2 l=20n   $ stage 1 series pair, as Nf0p1
Nf4p2 a4 ck s4a vreg pmos_rvt nfin=2 l=20n    $ stage 1 clocked, as Nf0p2
Nf4n1 a4 q3 vss vss nmos_rvt nfin=1 l=20n      $ stage 1 pull-down, as Nf0n1
Nf4p3 b4 ck vreg vreg pmos_rvt nfin=1 l=20n     $ stage 2 precharge, as Nf0p3
Nf4n2 b4 a4 s4b vss nmos_rvt nfin=2 l=20n   $ stage 2 evaluation stack, as Nf0n2
Nf4n3 s4b ck vss vss nmos_rvt nfin=2 l=20n      $ stage 2 clocked foot, as Nf0n3
Nf4p4 x4 b4 vreg vreg pmos_rvt nfin=2 l=20n   $ stage 3 pull-up, as Nf0p4
Nf4n4 x4 ck s4c vss nmos_rvt nfin=2 l=20n     $ stage 3 clocked pull-down pair, as Nf0n4
Nf4n5 s4c b4 vss vss nmos_rvt nfin=2 l=20n    $ stage 3 pull-down pair, as Nf0n5
Nf4p5 q4 x4 vreg vreg pmos_rvt nfin=2 l=20n   $ output inverter: drives the next flop and feedback gate
Nf4n6 q4 x4 vss vss nmos_rvt nfin=2 l=20n     $ as Nf4p5
* --- level restorer to VDD: cross-coupled shifter, then one VDD inverter ---
* B = not q0 at VDD levels; out = not B. The fb edge (out rising) is B falling, pulled by
* Nlb from q0 rising: the NMOS path, the fast one. x0 (= not q0, one gate earlier) lets A go
* first. Each side's pull-up is the cross-coupled PMOS in series with a PMOS gated by that
* side's own (vreg-level) input, nearly off while that input is high, so the NMOS never
* fights a full-on PMOS (see doc/failures/outbuf-level-shifter-contention.md). No PMOS
* path conducts at rest.
Nla  la x0 vss vss nmos_rvt nfin=2 l=20n       $ pulls A low; A drives only the 3-fin PMOS of B
Nlpa sa lb vdd vdd pmos_rvt nfin=1 l=20n       $ cross-coupled pull-up of A (light node)
Nlsa la x0 sa vdd pmos_rvt nfin=1 l=20n        $ series, gated by x0: weak while x0 is high
Nlb  lb q0 slb vss nmos_rvt nfin=4 l=20n       $ pulls B low on q0 rising: the fb edge; 4 fins in series with Nlr
Nlr  slb rstb vss vss nmos_rvt nfin=4 l=20n    $ cuts B's pull-down while rstb is low
Nlpb sb la vdd vdd pmos_rvt nfin=3 l=20n       $ cross-coupled pull-up of B (out falling; its speed is free)
Nlsb lb q0 sb vdd pmos_rvt nfin=3 l=20n        $ series, gated by q0: weak while q0 is high
Nlps lb rstb vdd vdd pmos_rvt nfin=1 l=20n     $ rstb low: B high, so out low without a clock
Nop  out lb vdd vdd pmos_rvt nfin=4 l=20n      $ output stage on VDD: 4 fins drive the detector's fb input sharply
Non  out lb vss vss nmos_rvt nfin=4 l=20n      $ as Nop
* wire loads on every internal net
Cw_ckb ckb vss {cwire*cfac}
Cw_ck ck vss {cwire*cfac}
Cw_m1b m1b vss {cwire*cfac}
Cw_m0b m0b vss {cwire*cfac}
Cw_rst rst vss {cwire*cfac}
Cw_e3 e3 vss {cwire*cfac}
Cw_se3 se3 vss {cwire*cfac}
Cw_e4 e4 vss {cwire*cfac}
Cw_se4 se4 vss {cwire*cfac}
Cw_d0 d0 vss {cwire*cfac}
Cw_f2 f2 vss {cwire*cfac}
Cw_f3 f3 vss {cwire*cfac}
Cw_f4 f4 vss {cwire*cfac}
Cw_g1 g1 vss {cwire*cfac}
Cw_g2 g2 vss {cwire*cfac}
Cw_g3 g3 vss {cwire*cfac}
Cw_s0a s0a vss {cwire*cfac}
Cw_a0 a0 vss {cwire*cfac}
Cw_b0 b0 vss {cwire*cfac}
Cw_s0b s0b vss {cwire*cfac}
Cw_x0 x0 vss {cwire*cfac}
Cw_s0c s0c vss {cwire*cfac}
Cw_q0 q0 vss {cwire*cfac}
Cw_s1a s1a vss {cwire*cfac}
Cw_a1 a1 vss {cwire*cfac}
Cw_b1 b1 vss {cwire*cfac}
Cw_s1b s1b vss {cwire*cfac}
Cw_x1 x1 vss {cwire*cfac}
Cw_s1c s1c vss {cwire*cfac}
Cw_q1 q1 vss {cwire*cfac}
Cw_s2a s2a vss {cwire*cfac}
Cw_a2 a2 vss {cwire*cfac}
Cw_b2 b2 vss {cwire*cfac}
Cw_s2b s2b vss {cwire*cfac}
Cw_x2 x2 vss {cwire*cfac}
Cw_s2c s2c vss {cwire*cfac}
Cw_q2 q2 vss {cwire*cfac}
Cw_s3a s3a vss {cwire*cfac}
Cw_a3 a3 vss {cwire*cfac}
Cw_b3 b3 vss {cwire*cfac}
Cw_s3b s3b vss {cwire*cfac}
Cw_x3 x3 vss {cwire*cfac}
Cw_s3c s3c vss {cwire*cfac}
Cw_q3 q3 vss {cwire*cfac}
Cw_s4a s4a vss {cwire*cfac}
Cw_a4 a4 vss {cwire*cfac}
Cw_b4 b4 vss {cwire*cfac}
Cw_s4b s4b vss {cwire*cfac}
Cw_x4 x4 vss {cwire*cfac}
Cw_s4c s4c vss {cwire*cfac}
Cw_q4 q4 vss {cwire*cfac}
Cw_la la vss {cwire*cfac}
Cw_lb lb vss {cwire*cfac}
Cw_slb slb vss {cwire*cfac}
Cw_sa sa vss {cwire*cfac}
Cw_sb sb vss {cwire*cfac}
.ends divn
