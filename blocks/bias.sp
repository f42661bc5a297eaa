* Bias
.subckt bias iref ibias_cp ibias_ota en vdd vss
Nien_p enb en vdd vdd pmos_rvt nfin=2 l=20n      $ enable inverter, logic only
Nien_n enb en vss vss nmos_rvt nfin=2 l=20n             $ pair of the inverter above
* core: 10 uA per leg
Nn1 a a vss vss nmos_rvt nfin=2 l=20n            $ 5 uA/fin: weak inversion, Vgs about 0.39 V
Nn2 b a nr vss nmos_rvt nfin=16 l=20n            $ K = 8: dV = n Vt ln8 about 75 mV across Rb
Rb nr vss {9.5k*rfac}                            $ sets I = 10 uA at tt
Np1 a pg vdd vdd pmos_rvt nfin=4 l=20n           $ mirror legs, 2.5 uA/fin
Np2 b pg vdd vdd pmos_rvt nfin=4 l=20n                  $ matched to Np1 (same fins): equal leg currents
* amplifier 1: b (+) against a (-), output pg; slvt pair keeps the tail above 0.15 V
Nt1 t1 a vss vss nmos_rvt nfin=2 l=20n           $ tail 10 uA, a copy of the core
Na1 d1 b t1 vss nmos_slvt nfin=4 l=20n                  $ pair of Na2: slvt keeps the tail above 0.15 V
Na2 pg a t1 vss nmos_slvt nfin=4 l=20n                  $ pair of Na1
Nl1 d1 d1 vdd vdd pmos_rvt nfin=2 l=20n          $ mirror load: pg referenced to VDD
Nl2 pg d1 vdd vdd pmos_rvt nfin=2 l=20n                 $ mirror load, output side, as Nl1
Ncp1 vdd pg vdd vdd pmos_rvt nfin=512 l=20n      $ MOS cap: pg follows VDD at 50 MHz; dominant pole of amplifier 1 (8 fins rang near 15 GHz at the start)
* outputs to the pump and the ldo (their NMOS diodes sit near 0.37 V, as a does)
Noo ibias_ota pg vdd vdd pmos_rvt nfin=4 l=20n   $ same size as Np1: 10 uA
* iref: regulated ladder top
Nor iref pgo vdd vdd pmos_rvt nfin=48 l=20n      $ wide: still some gm in triode at 50-75 mV (ss_hot, 0.665 V)
Rd1 iref dm {600k*rfac}                          $ V(iref) = V(a) + (V(a) - V(nr)) Rd1/Rd2
Rd2 dm nr {1000k*rfac}
Nt2 t2 a vss vss nmos_rvt nfin=2 l=20n           $ tail 10 uA
Nb1 e1 dm t2 vss nmos_slvt nfin=4 l=20n          $ feedback input
Nb2 pgo a t2 vss nmos_slvt nfin=4 l=20n          $ reference input: V(a)
Nm1 e1 e1 vdd vdd pmos_rvt nfin=8 l=20n          $ load: e1 mirrored 7/8 into pgo, the rest of Nb2's
Nm2 pgo e1 vdd vdd pmos_rvt nfin=7 l=20n         $ current in a diode: pgo sits at VDD - vsg and
Nmg pgo pgo vdd vdd pmos_rvt nfin=1 l=20n        $ follows VDD with no input change; gain (1+r)/(1-r) = 15
Ncp2 vdd pgo vdd vdd pmos_rvt nfin=16 l=20n      $ MOS cap: pgo follows VDD at 50 MHz
* pump reference: a flat voltage across a resistor of the filter's kind, so Icp x R1 holds
Rc1 iref vc {248k*rfac}                          $ tap 0.587 V(iref), about 0.35 V: Ncs matches the pump's diode drain
Rc2 vc vss {352k*rfac}                           $ 1 uA from Nor
Cvc vc vss {2p*cfac}                             $ divider noise corner 0.55 MHz
Nt3 t3 a vss vss nmos_rvt nfin=2 l=20n           $ tail 10 uA
Nc1 e3 s t3 vss nmos_slvt nfin=8 l=20n           $ feedback input; 8 fins keep the tail's drain up at 0.35 V inputs
Nc2 pgc vc t3 vss nmos_slvt nfin=8 l=20n         $ reference input
Nk1 e3 e3 vdd vdd pmos_rvt nfin=2 l=20n          $ mirror load, diode side
Nk2 pgc e3 vdd vdd pmos_rvt nfin=2 l=20n         $ mirror load, output side
Ncsa csx pgc vdd vdd pmos_rvt nfin=8 l=20n       $ V-to-I source, 2-stack: less DIBL between it and its copy
Ncsb s pgc csx vdd pmos_rvt nfin=8 l=20n         $ stack
Rcp s vss {35k*rfac}                             $ 10 uA at 0.35 V: the filter's R kind, so Icp goes as 1/rfac
Noca cox pgc vdd vdd pmos_rvt nfin=8 l=20n       $ copy to the pump's diode (0.32-0.39 V, near s)
Nocb ibias_cp pgc cox vdd pmos_rvt nfin=8 l=20n  $ stack
Ccp vdd pgc {1p*cfac}                            $ dominant pole of the V-to-I loop; pgc follows VDD at 50 MHz
* start-up: x is high while a is low (no current); Nsu then pulls pg down into a
Nsx1 xs enb vdd vdd pmos_rvt nfin=1 l=20n        $ weak 2-stack pull-up
Nsx1b x enb xs vdd pmos_rvt nfin=1 l=20n                $ second of the weak 2-stack pull-up
Nsx2 x a vss vss nmos_rvt nfin=8 l=20n           $ wins once a reaches about 0.3 V
Nsu pg x a vss nmos_rvt nfin=1 l=20n                    $ one weak fin: injects start-up current into a, off once x falls
* disable
Nd1 pg en vdd vdd pmos_rvt nfin=2 l=20n                 $ en low: pg to VDD (outputs off); 2 fins, logic only
Nd2 pgo en vdd vdd pmos_rvt nfin=2 l=20n                $ en low: pgo to VDD; 2 fins, logic only
Nd3 a enb vss vss nmos_rvt nfin=2 l=20n                 $ en low: a to vss; 2 fins, logic only
Nd4 x enb vss vss nmos_rvt nfin=1 l=20n                 $ en low: x to vss; 1 fin, logic only
Nd5 pgc en vdd vdd pmos_rvt nfin=2 l=20n                $ en low: pgc to VDD (pump reference off)
* wire loads on the internal nets
Cw_a a vss {cwire*cfac}
Cw_b b vss {cwire*cfac}
Cw_nr nr vss {cwire*cfac}
Cw_pg pg vss {cwire*cfac}
Cw_t1 t1 vss {cwire*cfac}
Cw_d1 d1 vss {cwire*cfac}
Cw_pgo pgo vss {cwire*cfac}
Cw_dm dm vss {cwire*cfac}
Cw_t2 t2 vss {cwire*cfac}
Cw_e1 e1 vss {cwire*cfac}
Cw_x x vss {cwire*cfac}
Cw_xs xs vss {cwire*cfac}
Cw_enb enb vss {cwire*cfac}
Cw_vc vc vss {cwire*cfac}
Cw_t3 t3 vss {cwire*cfac}
Cw_e3 e3 vss {cwire*cfac}
Cw_pgc pgc vss {cwire*cfac}
Cw_csx csx vss {cwire*cfac}
Cw_s s vss {cwire*cfac}
Cw_cox cox vss {cwire*cfac}
.ends bias
