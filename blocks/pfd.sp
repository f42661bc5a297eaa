* Phase-frequency detector
.subckt pfd ref fb up upb dn dnb inwin en vdd vss
* ---- inputs: two inverters each, ref and fb alike (sharpen the 20 ps / divider edges) -
Nir1p rckb ref vdd vdd pmos_lvt nfin=3 l=20n              $ input stage: small load on the 50 ohm source
Nir1n rckb ref vss vss nmos_lvt nfin=2 l=20n              $ input stage: small load on the 50 ohm source
Nir2p rck rckb vdd vdd pmos_lvt nfin=6 l=20n              $ drives three NAND3 inputs
Nir2n rck rckb vss vss nmos_lvt nfin=4 l=20n              $ drives three NAND3 inputs
Nif1p fckb fb vdd vdd pmos_lvt nfin=3 l=20n               $ input stage: small load on the 50 ohm source
Nif1n fckb fb vss vss nmos_lvt nfin=2 l=20n               $ input stage: small load on the 50 ohm source
Nif2p fck fckb vdd vdd pmos_lvt nfin=6 l=20n              $ drives three NAND3 inputs
Nif2n fck fckb vss vss nmos_lvt nfin=4 l=20n              $ drives three NAND3 inputs

* ---- the two edge-triggered set/reset cells: 7474 form with D = 1, ref side -> up -------
*   g2 = NAND3(g1, ck, clrb); g1 = NAND2(g4, g2); g3 = NAND3(g2, ck, g4); g4 = NAND2(g3, clrb)
*   make a pulse-free edge detector: ck rising pulls g2 low; clrb low forces g2 high and
*   locks it out until ck has gone low again. The output latch q = NAND2(g2, qb),
*   qb = NAND3(q, g3, clrb) holds q through ck's falling edge (any duty cycle, any phase).
Nrg2p0 rg2 rg1 vdd vdd pmos_lvt nfin=4 l=20n              $ set NAND3: ck rising pulls g2 low
Nrg2p1 rg2 rck vdd vdd pmos_lvt nfin=4 l=20n              $ parallel pull-up, as Nrg2p0
Nrg2p2 rg2 clrb vdd vdd pmos_lvt nfin=4 l=20n             $ parallel pull-up, as Nrg2p0
Nrg2n0 rg2_s0 clrb vss vss nmos_lvt nfin=6 l=20n          $ set NAND3: ck rising pulls g2 low
Nrg2n1 rg2_s1 rck rg2_s0 vss nmos_lvt nfin=6 l=20n        $ series pull-down, as Nrg2n0
Nrg2n2 rg2 rg1 rg2_s1 vss nmos_lvt nfin=6 l=20n           $ series pull-down, as Nrg2n0
Nrg1p0 rg1 rg4 vdd vdd pmos_lvt nfin=1 l=20n              $ lock-out latch NAND2 (not in the fast path)
Nrg1p1 rg1 rg2 vdd vdd pmos_lvt nfin=1 l=20n              $ parallel pull-up, as Nrg1p0
Nrg1n0 rg1_s0 rg2 vss vss nmos_lvt nfin=1 l=20n           $ lock-out latch NAND2 (not in the fast path)
Nrg1n1 rg1 rg4 rg1_s0 vss nmos_lvt nfin=1 l=20n           $ series pull-down, as Nrg1n0
Nrg3p0 rg3 rg2 vdd vdd pmos_lvt nfin=1 l=20n              $ lock-out NAND3: holds g2 high while ck stays high
Nrg3p1 rg3 rck vdd vdd pmos_lvt nfin=1 l=20n              $ parallel pull-up, as Nrg3p0
Nrg3p2 rg3 rg4 vdd vdd pmos_lvt nfin=1 l=20n              $ parallel pull-up, as Nrg3p0
Nrg3n0 rg3_s0 rg4 vss vss nmos_lvt nfin=2 l=20n           $ lock-out NAND3: holds g2 high while ck stays high
Nrg3n1 rg3_s1 rck rg3_s0 vss nmos_lvt nfin=2 l=20n        $ series pull-down, as Nrg3n0
Nrg3n2 rg3 rg2 rg3_s1 vss nmos_lvt nfin=2 l=20n           $ series pull-down, as Nrg3n0
Nrg4p0 rg4 rg3 vdd vdd pmos_lvt nfin=1 l=20n              $ lock-out latch NAND2
Nrg4p1 rg4 clrb vdd vdd pmos_lvt nfin=1 l=20n             $ parallel pull-up, as Nrg4p0
Nrg4n0 rg4_s0 clrb vss vss nmos_lvt nfin=1 l=20n          $ lock-out latch NAND2
Nrg4n1 rg4 rg3 rg4_s0 vss nmos_lvt nfin=1 l=20n           $ series pull-down, as Nrg4n0
Nrqp0 rq rg2 vdd vdd pmos_lvt nfin=6 l=20n                $ output latch: q = NAND(g2, qb), fast both ways
Nrqp1 rq rqb vdd vdd pmos_lvt nfin=6 l=20n                $ parallel pull-up, as Nrqp0
Nrqn0 rq_s0 rqb vss vss nmos_lvt nfin=8 l=20n             $ output latch: q = NAND(g2, qb), fast both ways
Nrqn1 rq rg2 rq_s0 vss nmos_lvt nfin=8 l=20n              $ series pull-down, as Nrqn0
Nrqbp0 rqb rq vdd vdd pmos_lvt nfin=4 l=20n               $ output latch: clrb low resets q through qb
Nrqbp1 rqb rg3 vdd vdd pmos_lvt nfin=4 l=20n              $ parallel pull-up, as Nrqbp0
Nrqbp2 rqb clrb vdd vdd pmos_lvt nfin=4 l=20n             $ parallel pull-up, as Nrqbp0
Nrqbn0 rqb_s0 clrb vss vss nmos_lvt nfin=6 l=20n          $ output latch: clrb low resets q through qb
Nrqbn1 rqb_s1 rg3 rqb_s0 vss nmos_lvt nfin=6 l=20n        $ series pull-down, as Nrqbn0
Nrqbn2 rqb rq rqb_s1 vss nmos_lvt nfin=6 l=20n            $ series pull-down, as Nrqbn0
* ---- fb side -> dn, identical ----------------------------------------------------------
Nfg2p0 fg2 fg1 vdd vdd pmos_lvt nfin=4 l=20n              $ set NAND3: ck rising pulls g2 low
Nfg2p1 fg2 fck vdd vdd pmos_lvt nfin=4 l=20n              $ parallel pull-up, as Nfg2p0
Nfg2p2 fg2 clrb vdd vdd pmos_lvt nfin=4 l=20n             $ parallel pull-up, as Nfg2p0
Nfg2n0 fg2_s0 clrb vss vss nmos_lvt nfin=6 l=20n          $ set NAND3: ck rising pulls g2 low
Nfg2n1 fg2_s1 fck fg2_s0 vss nmos_lvt nfin=6 l=20n        $ series pull-down, as Nfg2n0
Nfg2n2 fg2 fg1 fg2_s1 vss nmos_lvt nfin=6 l=20n           $ series pull-down, as Nfg2n0
Nfg1p0 fg1 fg4 vdd vdd pmos_lvt nfin=1 l=20n              $ lock-out latch NAND2 (not in the fast path)
Nfg1p1 fg1 fg2 vdd vdd pmos_lvt nfin=1 l=20n              $ parallel pull-up, as Nfg1p0
Nfg1n0 fg1_s0 fg2 vss vss nmos_lvt nfin=1 l=20n           $ lock-out latch NAND2 (not in the fast path)
Nfg1n1 fg1 fg4 fg1_s0 vss nmos_lvt nfin=1 l=20n           $ series pull-down, as Nfg1n0
Nfg3p0 fg3 fg2 vdd vdd pmos_lvt nfin=1 l=20n              $ lock-out NAND3: holds g2 high while ck stays high
Nfg3p1 fg3 fck vdd vdd pmos_lvt nfin=1 l=20n              $ parallel pull-up, as Nfg3p0
Nfg3p2 fg3 fg4 vdd vdd pmos_lvt nfin=1 l=20n              $ parallel pull-up, as Nfg3p0
Nfg3n0 fg3_s0 fg4 vss vss nmos_lvt nfin=2 l=20n           $ lock-out NAND3: holds g2 high while ck stays high
Nfg3n1 fg3_s1 fck fg3_s0 vss nmos_lvt nfin=2 l=20n        $ series pull-down, as Nfg3n0
Nfg3n2 fg3 fg2 fg3_s1 vss nmos_lvt nfin=2 l=20n           $ series pull-down, as Nfg3n0
Nfg4p0 fg4 fg3 vdd vdd pmos_lvt nfin=1 l=20n              $ lock-out latch NAND2
Nfg4p1 fg4 clrb vdd vdd pmos_lvt nfin=1 l=20n             $ parallel pull-up, as Nfg4p0
Nfg4n0 fg4_s0 clrb vss vss nmos_lvt nfin=1 l=20n          $ lock-out latch NAND2
Nfg4n1 fg4 fg3 fg4_s0 vss nmos_lvt nfin=1 l=20n           $ series pull-down, as Nfg4n0
Nfqp0 fq fg2 vdd vdd pmos_lvt nfin=6 l=20n                $ output latch: q = NAND(g2, qb), fast both ways
Nfqp1 fq fqb vdd vdd pmos_lvt nfin=6 l=20n                $ parallel pull-up, as Nfqp0
Nfqn0 fq_s0 fqb vss vss nmos_lvt nfin=8 l=20n             $ output latch: q = NAND(g2, qb), fast both ways
Nfqn1 fq fg2 fq_s0 vss nmos_lvt nfin=8 l=20n              $ series pull-down, as Nfqn0
Nfqbp0 fqb fq vdd vdd pmos_lvt nfin=4 l=20n               $ output latch: clrb low resets q through qb
Nfqbp1 fqb fg3 vdd vdd pmos_lvt nfin=4 l=20n              $ parallel pull-up, as Nfqbp0
Nfqbp2 fqb clrb vdd vdd pmos_lvt nfin=4 l=20n             $ parallel pull-up, as Nfqbp0
Nfqbn0 fqb_s0 clrb vss vss nmos_lvt nfin=6 l=20n          $ output latch: clrb low resets q through qb
Nfqbn1 fqb_s1 fg3 fqb_s0 vss nmos_lvt nfin=6 l=20n        $ series pull-down, as Nfqbn0
Nfqbn2 fqb fq fqb_s1 vss nmos_lvt nfin=6 l=20n            $ series pull-down, as Nfqbn0

* ---- reset: clrb = AOI21(q_ref AND q_fb, enb): low when both are set or en is low. The
*   reset pulse is AOI + NAND3 + NAND2 plus the output stages, about 30 ps: the pump
*   switches turn fully on (no dead zone). en low holds clrb low: up and dn stay low.
Nienp enb en vdd vdd pmos_rvt nfin=2 l=20n                $ en inverter: en is a static enable, so 2 fins
Nienn enb en vss vss nmos_rvt nfin=2 l=20n                $ as Nienp
Nrcp0 rc_s0 rq vdd vdd pmos_lvt nfin=8 l=20n              $ AOI21 pull-up: q_ref OR q_fb low ...
Nrcp1 rc_s0 fq vdd vdd pmos_lvt nfin=8 l=20n              $ parallel pull-up, as Nrcp0
Nrcp2 clrb enb rc_s0 vdd pmos_lvt nfin=8 l=20n            $ ... in series with enb low
Nrcn0 clrb rq rc_s1 vss nmos_lvt nfin=12 l=20n            $ AOI21 pull-down: q_ref AND q_fb (fast: sets the pulse)
Nrcn1 rc_s1 fq vss vss nmos_lvt nfin=12 l=20n             $ series pull-down, as Nrcn0
Nrcn2 clrb enb vss vss nmos_lvt nfin=2 l=20n              $ en low: reset; static, so 2 fins

* ---- outputs: up = q through two inverters; upb = NOT q through an always-on transmission
*   gate (the delay of one stage) and one inverter; a weak cross-coupled pair aligns the
*   crossings of up and upb (current-steering switches flip together). dn alike.
Nora1p ra1 rq vdd vdd pmos_lvt nfin=5 l=20n               $ true path, stage 1
Nora1n ra1 rq vss vss nmos_lvt nfin=4 l=20n               $ true path, stage 1
Nora2p up ra1 vdd vdd pmos_lvt nfin=10 l=20n              $ drives the pump switch gates (up, 16-24 slvt fins)
Nora2n up ra1 vss vss nmos_lvt nfin=8 l=20n               $ drives the pump switch gates (up, 16-24 slvt fins)
Nortn rb1 vdd rq vss nmos_lvt nfin=3 l=20n                $ always-on TG: the delay of one stage, no inversion
Nortp rb1 vss rq vdd pmos_lvt nfin=3 l=20n                $ always-on TG: the delay of one stage, no inversion
Norb2p upb rb1 vdd vdd pmos_lvt nfin=10 l=20n             $ drives the pump switch gates (upb)
Norb2n upb rb1 vss vss nmos_lvt nfin=8 l=20n              $ drives the pump switch gates (upb)
Norx1p upb up vdd vdd pmos_lvt nfin=2 l=20n               $ weak cross-couple: aligns the edges
Norx1n upb up vss vss nmos_lvt nfin=2 l=20n               $ weak cross-couple: aligns the edges
Norx2p up upb vdd vdd pmos_lvt nfin=2 l=20n               $ weak cross-couple, as Norx1p
Norx2n up upb vss vss nmos_lvt nfin=2 l=20n               $ weak cross-couple, as Norx1n
Nofa1p fa1 fq vdd vdd pmos_lvt nfin=5 l=20n               $ true path, stage 1
Nofa1n fa1 fq vss vss nmos_lvt nfin=4 l=20n               $ true path, stage 1
Nofa2p dn fa1 vdd vdd pmos_lvt nfin=10 l=20n              $ drives the pump switch gates (dn, 16-24 slvt fins)
Nofa2n dn fa1 vss vss nmos_lvt nfin=8 l=20n               $ drives the pump switch gates (dn, 16-24 slvt fins)
Noftn fb1 vdd fq vss nmos_lvt nfin=3 l=20n                $ always-on TG: the delay of one stage, no inversion
Noftp fb1 vss fq vdd pmos_lvt nfin=3 l=20n                $ always-on TG: the delay of one stage, no inversion
Nofb2p dnb fb1 vdd vdd pmos_lvt nfin=10 l=20n             $ drives the pump switch gates (dnb)
Nofb2n dnb fb1 vss vss nmos_lvt nfin=8 l=20n              $ drives the pump switch gates (dnb)
Nofx1p dnb dn vdd vdd pmos_lvt nfin=2 l=20n               $ weak cross-couple: aligns the edges
Nofx1n dnb dn vss vss nmos_lvt nfin=2 l=20n               $ weak cross-couple: aligns the edges
Nofx2p dn dnb vdd vdd pmos_lvt nfin=2 l=20n               $ weak cross-couple, as Nofx1p
Nofx2n dn dnb vss vss nmos_lvt nfin=2 l=20n               $ weak cross-couple, as Nofx1n

* ---- inwin: a flip-flop clocked about 60 ps after the first input edge of the pair
*   samples XNOR(up, dn): 1 if both are high or already reset by then, i.e. the later edge
*   came within the window. or = NAND(NOT q_ref, NOT q_fb); xnor = NAND(or, clrb).
Nwop0 wor ra1 vdd vdd pmos_lvt nfin=2 l=20n               $ up OR dn: 2 fins drive the 2 + 2 fin XNOR input
Nwop1 wor fa1 vdd vdd pmos_lvt nfin=2 l=20n               $ parallel pull-up, as Nwop0
Nwon0 wo_s0 fa1 vss vss nmos_lvt nfin=2 l=20n             $ up OR dn, N side, 2 fins as Nwop0
Nwon1 wor ra1 wo_s0 vss nmos_lvt nfin=2 l=20n             $ series pull-down, as Nwon0
Nwxp0 wd wor vdd vdd pmos_lvt nfin=2 l=20n                $ XNOR(up, dn) = NAND(up OR dn, NOT(up AND dn)); clrb = NOT(up AND dn)
Nwxp1 wd clrb vdd vdd pmos_lvt nfin=2 l=20n               $ parallel pull-up, as Nwxp0
Nwxn0 wx_s0 clrb vss vss nmos_lvt nfin=2 l=20n            $ XNOR(up, dn) = NAND(up OR dn, NOT(up AND dn)); clrb = NOT(up AND dn)
Nwxn1 wd wor wx_s0 vss nmos_lvt nfin=2 l=20n              $ series pull-down, as Nwxn0
*   The clock is OR(ref, fb) from the input stages (2 ns wide, so a slow delay line cannot
*   swallow it, as it would the 25-40 ps OR of up and dn), delayed by four starved stages.
*   It needs both inputs low once a cycle (true for ref and the divider's output).
Nwk0p0 wcor rckb vdd vdd pmos_lvt nfin=2 l=20n            $ ref OR fb: the first rising edge of the pair
Nwk0p1 wcor fckb vdd vdd pmos_lvt nfin=2 l=20n            $ parallel pull-up, as Nwk0p0
Nwk0n0 wk0_s0 fckb vss vss nmos_lvt nfin=2 l=20n          $ ref OR fb: the first rising edge of the pair
Nwk0n1 wcor rckb wk0_s0 vss nmos_lvt nfin=2 l=20n         $ series pull-down, as Nwk0n0
Nwd0p0 wd0_p1 wcor vdd vdd pmos_rvt nfin=1 l=20n          $ window delay: 3-stack rvt inverter (2 rvt + 2 lvt: 60 ps at tt)
Nwd0p1 wd0_p2 wcor wd0_p1 vdd pmos_rvt nfin=1 l=20n       $ stack, as Nwd0p0
Nwd0p2 wc1 wcor wd0_p2 vdd pmos_rvt nfin=1 l=20n          $ stack, as Nwd0p0
Nwd0n2 wc1 wcor wd0_n2 vss nmos_rvt nfin=1 l=20n          $ N side of the 3-stack, 1 fin as Nwd0p0
Nwd0n1 wd0_n2 wcor wd0_n1 vss nmos_rvt nfin=1 l=20n       $ stack, as Nwd0n2
Nwd0n0 wd0_n1 wcor vss vss nmos_rvt nfin=1 l=20n          $ stack, as Nwd0n2
Nwd1p0 wd1_p1 wc1 vdd vdd pmos_rvt nfin=1 l=20n           $ window delay stage
Nwd1p1 wd1_p2 wc1 wd1_p1 vdd pmos_rvt nfin=1 l=20n        $ stack, as Nwd1p0
Nwd1p2 wc2 wc1 wd1_p2 vdd pmos_rvt nfin=1 l=20n           $ stack, as Nwd1p0
Nwd1n2 wc2 wc1 wd1_n2 vss nmos_rvt nfin=1 l=20n           $ N side of the 3-stack, 1 fin as Nwd1p0
Nwd1n1 wd1_n2 wc1 wd1_n1 vss nmos_rvt nfin=1 l=20n        $ stack, as Nwd1n2
Nwd1n0 wd1_n1 wc1 vss vss nmos_rvt nfin=1 l=20n           $ stack, as Nwd1n2
Nwd2p0 wd2_p1 wc2 vdd vdd pmos_lvt nfin=1 l=20n           $ window delay: 3-stack lvt inverter (2 rvt + 2 lvt: 60 ps at tt)
Nwd2p1 wd2_p2 wc2 wd2_p1 vdd pmos_lvt nfin=1 l=20n        $ stack, as Nwd2p0
Nwd2p2 wc3 wc2 wd2_p2 vdd pmos_lvt nfin=1 l=20n           $ stack, as Nwd2p0
Nwd2n2 wc3 wc2 wd2_n2 vss nmos_lvt nfin=1 l=20n           $ N side of the 3-stack, 1 fin as Nwd2p0
Nwd2n1 wd2_n2 wc2 wd2_n1 vss nmos_lvt nfin=1 l=20n        $ stack, as Nwd2n2
Nwd2n0 wd2_n1 wc2 vss vss nmos_lvt nfin=1 l=20n           $ stack, as Nwd2n2
Nwd3p0 wd3_p1 wc3 vdd vdd pmos_lvt nfin=1 l=20n           $ window delay stage
Nwd3p1 wd3_p2 wc3 wd3_p1 vdd pmos_lvt nfin=1 l=20n        $ stack, as Nwd3p0
Nwd3p2 wc4 wc3 wd3_p2 vdd pmos_lvt nfin=1 l=20n           $ stack, as Nwd3p0
Nwd3n2 wc4 wc3 wd3_n2 vss nmos_lvt nfin=1 l=20n           $ N side of the 3-stack, 1 fin as Nwd3p0
Nwd3n1 wd3_n2 wc3 wd3_n1 vss nmos_lvt nfin=1 l=20n        $ stack, as Nwd3n2
Nwd3n0 wd3_n1 wc3 vss vss nmos_lvt nfin=1 l=20n           $ stack, as Nwd3n2
Nwk1p wckb wc4 vdd vdd pmos_lvt nfin=2 l=20n              $ flip-flop clock, inverted: 2 fins, its loads are 1-2 fin gates
Nwk1n wckb wc4 vss vss nmos_lvt nfin=2 l=20n              $ as Nwk1p
Nwk2p wck wckb vdd vdd pmos_lvt nfin=2 l=20n              $ flip-flop clock: 2 fins, its loads are 1-2 fin gates
Nwk2n wck wckb vss vss nmos_lvt nfin=2 l=20n              $ as Nwk2p
*   master-slave transmission-gate flip-flop, rising edge of wck
Nwt1n wm1 wckb wd vss nmos_lvt nfin=2 l=20n               $ master in: open while wck low
Nwt1p wm1 wck wd vdd pmos_lvt nfin=2 l=20n                $ master in: open while wck low
Nwmp wm2 wm1 vdd vdd pmos_lvt nfin=2 l=20n                $ master: 2 fins drive the slave's 2-fin transmission gate and the 1-fin keeper
Nwmn wm2 wm1 vss vss nmos_lvt nfin=2 l=20n                $ as Nwmp
Nwmfp wm3 wm2 vdd vdd pmos_lvt nfin=1 l=20n               $ master keeper (weak)
Nwmfn wm3 wm2 vss vss nmos_lvt nfin=1 l=20n               $ master keeper (weak)
Nwt2n wm1 wck wm3 vss nmos_lvt nfin=1 l=20n               $ keeper gate: closed while wck high
Nwt2p wm1 wckb wm3 vdd pmos_lvt nfin=1 l=20n              $ keeper gate: closed while wck high
Nwt3n ws1 wck wm2 vss nmos_lvt nfin=2 l=20n               $ slave in: open while wck high
Nwt3p ws1 wckb wm2 vdd pmos_lvt nfin=2 l=20n              $ slave in: open while wck high
Nwsp ws2 ws1 vdd vdd pmos_lvt nfin=2 l=20n                $ slave: 2 fins drive the 1-fin keeper
Nwsn ws2 ws1 vss vss nmos_lvt nfin=2 l=20n                $ as Nwsp
Nwsfp ws3 ws2 vdd vdd pmos_lvt nfin=1 l=20n               $ slave keeper (weak)
Nwsfn ws3 ws2 vss vss nmos_lvt nfin=1 l=20n               $ slave keeper (weak)
Nwt4n ws1 wckb ws3 vss nmos_lvt nfin=1 l=20n              $ keeper gate: closed while wck low
Nwt4p ws1 wck ws3 vdd pmos_lvt nfin=1 l=20n               $ keeper gate: closed while wck low
Nwqp inwin ws1 vdd vdd pmos_lvt nfin=3 l=20n              $ output: inwin = sampled XNOR (ws1 holds NOT D)
Nwqn inwin ws1 vss vss nmos_lvt nfin=2 l=20n              $ output: inwin = sampled XNOR (ws1 holds NOT D)

* ---- wire loads on every internal net ----
Cw_clrb clrb vss {cwire*cfac}
Cw_enb enb vss {cwire*cfac}
Cw_fa1 fa1 vss {cwire*cfac}
Cw_fb1 fb1 vss {cwire*cfac}
Cw_fck fck vss {cwire*cfac}
Cw_fckb fckb vss {cwire*cfac}
Cw_fg1 fg1 vss {cwire*cfac}
Cw_fg1_s0 fg1_s0 vss {cwire*cfac}
Cw_fg2 fg2 vss {cwire*cfac}
Cw_fg2_s0 fg2_s0 vss {cwire*cfac}
Cw_fg2_s1 fg2_s1 vss {cwire*cfac}
Cw_fg3 fg3 vss {cwire*cfac}
Cw_fg3_s0 fg3_s0 vss {cwire*cfac}
Cw_fg3_s1 fg3_s1 vss {cwire*cfac}
Cw_fg4 fg4 vss {cwire*cfac}
Cw_fg4_s0 fg4_s0 vss {cwire*cfac}
Cw_fq fq vss {cwire*cfac}
Cw_fq_s0 fq_s0 vss {cwire*cfac}
Cw_fqb fqb vss {cwire*cfac}
Cw_fqb_s0 fqb_s0 vss {cwire*cfac}
Cw_fqb_s1 fqb_s1 vss {cwire*cfac}
Cw_ra1 ra1 vss {cwire*cfac}
Cw_rb1 rb1 vss {cwire*cfac}
Cw_rc_s0 rc_s0 vss {cwire*cfac}
Cw_rc_s1 rc_s1 vss {cwire*cfac}
Cw_rck rck vss {cwire*cfac}
Cw_rckb rckb vss {cwire*cfac}
Cw_rg1 rg1 vss {cwire*cfac}
Cw_rg1_s0 rg1_s0 vss {cwire*cfac}
Cw_rg2 rg2 vss {cwire*cfac}
Cw_rg2_s0 rg2_s0 vss {cwire*cfac}
Cw_rg2_s1 rg2_s1 vss {cwire*cfac}
Cw_rg3 rg3 vss {cwire*cfac}
Cw_rg3_s0 rg3_s0 vss {cwire*cfac}
Cw_rg3_s1 rg3_s1 vss {cwire*cfac}
Cw_rg4 rg4 vss {cwire*cfac}
Cw_rg4_s0 rg4_s0 vss {cwire*cfac}
Cw_rq rq vss {cwire*cfac}
Cw_rq_s0 rq_s0 vss {cwire*cfac}
Cw_rqb rqb vss {cwire*cfac}
Cw_rqb_s0 rqb_s0 vss {cwire*cfac}
Cw_rqb_s1 rqb_s1 vss {cwire*cfac}
Cw_wc1 wc1 vss {cwire*cfac}
Cw_wc2 wc2 vss {cwire*cfac}
Cw_wc3 wc3 vss {cwire*cfac}
Cw_wc4 wc4 vss {cwire*cfac}
Cw_wck wck vss {cwire*cfac}
Cw_wckb wckb vss {cwire*cfac}
Cw_wcor wcor vss {cwire*cfac}
Cw_wd wd vss {cwire*cfac}
Cw_wd0_n1 wd0_n1 vss {cwire*cfac}
Cw_wd0_n2 wd0_n2 vss {cwire*cfac}
Cw_wd0_p1 wd0_p1 vss {cwire*cfac}
Cw_wd0_p2 wd0_p2 vss {cwire*cfac}
Cw_wd1_n1 wd1_n1 vss {cwire*cfac}
Cw_wd1_n2 wd1_n2 vss {cwire*cfac}
Cw_wd1_p1 wd1_p1 vss {cwire*cfac}
Cw_wd1_p2 wd1_p2 vss {cwire*cfac}
Cw_wd2_n1 wd2_n1 vss {cwire*cfac}
Cw_wd2_n2 wd2_n2 vss {cwire*cfac}
Cw_wd2_p1 wd2_p1 vss {cwire*cfac}
Cw_wd2_p2 wd2_p2 vss {cwire*cfac}
Cw_wd3_n1 wd3_n1 vss {cwire*cfac}
Cw_wd3_n2 wd3_n2 vss {cwire*cfac}
Cw_wd3_p1 wd3_p1 vss {cwire*cfac}
Cw_wd3_p2 wd3_p2 vss {cwire*cfac}
Cw_wk0_s0 wk0_s0 vss {cwire*cfac}
Cw_wm1 wm1 vss {cwire*cfac}
Cw_wm2 wm2 vss {cwire*cfac}
Cw_wm3 wm3 vss {cwire*cfac}
Cw_wo_s0 wo_s0 vss {cwire*cfac}
Cw_wor wor vss {cwire*cfac}
Cw_ws1 ws1 vss {cwire*cfac}
Cw_ws2 ws2 vss {cwire*cfac}
Cw_ws3 ws3 vss {cwire*cfac}
Cw_wx_s0 wx_s0 vss {cwire*cfac}
.ends pfd
