* Regulator
.subckt ldo vref vreg ibias en vdd vss
* enable: enb = not en (on VDD)
Nien_p enb en vdd vdd pmos_rvt nfin=2 l=20n     $ small inverter, logic only
Nien_n enb en vss vss nmos_rvt nfin=2 l=20n             $ pair of the inverter above
Noff_g g en vdd vdd pmos_lvt nfin=4 l=20n       $ en low: gate to VDD, pass off
Noff_b ibias enb vss vss nmos_rvt nfin=4 l=20n  $ en low: bias diode to vss, tail off
* bias: 10 uA in, 640 uA tail
Nbd ibias ibias vss vss nmos_rvt nfin=4 l=20n     $ 2.5 uA/fin diode, as the bench's receiver
Rt ibias tg {15k*rfac}                            $ tail filter: 1.1 MHz at tt, settles in 0.8 us at the start
Ct tg vss {10p*cfac}                              $ with Rt: the tail's gate filter
Ntail tail tg vss vss nmos_rvt nfin=256 l=20n     $ 64x: 640 uA, gm of the pair sets the loop's gain at 50 MHz
* vref filter
Rf vref vrf {100k*rfac}                           $ with the mux (10-27 kohm), 130 kHz at tt; current noise into Cf 1.2 nV/sqrt(Hz) at 5 MHz
Cf vrf vss {10p*cfac}                             $ with Rf and the mux: the vref filter
* input pair at 0.55 V common mode, 5 uA/fin (moderate inversion), tail node about 0.15 V
N1 d1 vreg tail vss nmos_rvt nfin=64 l=20n        $ feedback input, diode side
N2 g vrf tail vss nmos_rvt nfin=64 l=20n          $ reference input (filtered), output side
* load: diode d1 mirrored into g; the rest of N2's current flows in the replica diode
Npd d1 d1 vdd vdd pmos_slvt nfin=384 l=20n        $ slvt near the pass density: d1 sits at g, so Npd and Npo, N1 and N2 see equal vds
Npo g d1 vdd vdd pmos_slvt nfin=328 l=20n         $ r = 0.85: leaves the replica diode and the injector their share at zero offset
Npg g g vdd vdd pmos_slvt nfin=32 l=20n           $ diode replica of the pass: 6400/200 fins, 18-30 uA at the ring's 3.5-6 mA
* pass device: 8 mA at 115 mV, weak inversion at ss_hot (1.1 uA/fin) so it stays saturated
Nppass vreg g vdd vdd pmos_slvt nfin=6400 l=20n         $ the single pass device: 6400 slvt fins stay saturated with 105-115 mV across (ss_hot)
* feed-forward transconductor: gate on the tail (vss-referenced, quiet), vsg about 0.55 V;
* its gm*vdd into the replica diode lifts g by gm_inj/gm_replica of the ripple
Ninj g tail vdd vdd pmos_slvt nfin=2 l=20n        $ two fins, 20-55 uA: best worst case over the corners (1 fin nulls tt, 3 ss_hot)
Creg vreg vss {1n*cfac}
Cw_g g vss {cwire*cfac}
Cw_d1 d1 vss {cwire*cfac}
Cw_tail tail vss {cwire*cfac}
Cw_enb enb vss {cwire*cfac}
Cw_tg tg vss {cwire*cfac}
Cw_vrf vrf vss {cwire*cfac}
.ends ldo
