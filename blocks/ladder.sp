* Reference ladder
.subckt ladder iref trim2 trim1 trim0 vref vpre vlo vhi vss
* string (bottom to top), ideal, {R*rfac}
Rs0 vlo vss {24.8k*rfac}
Rs1 vpre vlo {9.9k*rfac}
Rs2 vhi vpre {9.9k*rfac}
Rs3 t0 vhi {4.56k*rfac}
Rs4 t1 t0 {1.34k*rfac}
Rs5 t2 t1 {1.34k*rfac}
Rs6 t3 t2 {1.34k*rfac}
Rs7 t4 t3 {1.34k*rfac}
Rs8 t5 t4 {1.34k*rfac}
Rs9 t6 t5 {1.34k*rfac}
Rs10 t7 t6 {1.34k*rfac}
Rs11 iref t7 {0.45k*rfac}
* filter and output capacitors, ideal, {C*cfac}
Ctop iref vss {30p*cfac}
Cvref vref vss {2p*cfac}
Cvpre vpre vss {2p*cfac}
Cvlo vlo vss {2p*cfac}
Cvhi vhi vss {2p*cfac}
* trim tree, level 0 (trim0): t0..t7 -> m0..m3
Nm0p m0 trim0 t0 t0 pmos_rvt nfin=4 l=20n    $ bit 0 low: even tap, rvt: least leakage when off; 4 fins: slews the ldo's 10 pF filter at the start
Nm0n m0 trim0 t1 vss nmos_slvt nfin=16 l=20n $ bit 0 high: odd tap, slvt: conducts at vgs 0.07-0.17 V; 16 fins keep the path near 10 kohm
Nm1p m1 trim0 t2 t2 pmos_rvt nfin=4 l=20n               $ bit low: this tap; rvt, 4 fins: least leakage when off
Nm1n m1 trim0 t3 vss nmos_slvt nfin=16 l=20n             $ bit high: the other tap; slvt, 16 fins: conducts at vgs 0.07-0.17 V
Nm2p m2 trim0 t4 t4 pmos_rvt nfin=4 l=20n               $ bit low: this tap; rvt, 4 fins: least leakage when off
Nm2n m2 trim0 t5 vss nmos_slvt nfin=16 l=20n             $ bit high: the other tap; slvt, 16 fins: conducts at vgs 0.07-0.17 V
Nm3p m3 trim0 t6 t6 pmos_rvt nfin=4 l=20n               $ bit low: this tap; rvt, 4 fins: least leakage when off
Nm3n m3 trim0 t7 vss nmos_slvt nfin=16 l=20n             $ bit high: the other tap; slvt, 16 fins: conducts at vgs 0.07-0.17 V
* level 1 (trim1): m0..m3 -> q0, q1
Nq0p q0 trim1 m0 m0 pmos_rvt nfin=4 l=20n               $ bit low: this tap; rvt, 4 fins: least leakage when off
Nq0n q0 trim1 m1 vss nmos_slvt nfin=16 l=20n             $ bit high: the other tap; slvt, 16 fins: conducts at vgs 0.07-0.17 V
Nq1p q1 trim1 m2 m2 pmos_rvt nfin=4 l=20n               $ bit low: this tap; rvt, 4 fins: least leakage when off
Nq1n q1 trim1 m3 vss nmos_slvt nfin=16 l=20n             $ bit high: the other tap; slvt, 16 fins: conducts at vgs 0.07-0.17 V
* level 2 (trim2): q0, q1 -> vref
Nrp vref trim2 q0 q0 pmos_rvt nfin=4 l=20n              $ bit low: this tap; rvt, 4 fins: least leakage when off
Nrn vref trim2 q1 vss nmos_slvt nfin=64 l=20n            $ bit high (default code 4): 64 fins, a quarter of 16 fins' 94 kohm at vgs 0.1 V (ss, 0 C), so vref settles before en_ring; off, under 2 uV of tap error (ff, 100 C)
* wire loads on the internal nets
Cw_t0 t0 vss {cwire*cfac}
Cw_t1 t1 vss {cwire*cfac}
Cw_t2 t2 vss {cwire*cfac}
Cw_t3 t3 vss {cwire*cfac}
Cw_t4 t4 vss {cwire*cfac}
Cw_t5 t5 vss {cwire*cfac}
Cw_t6 t6 vss {cwire*cfac}
Cw_t7 t7 vss {cwire*cfac}
Cw_m0 m0 vss {cwire*cfac}
Cw_m1 m1 vss {cwire*cfac}
Cw_m2 m2 vss {cwire*cfac}
Cw_m3 m3 vss {cwire*cfac}
Cw_q0 q0 vss {cwire*cfac}
Cw_q1 q1 vss {cwire*cfac}
.ends ladder
