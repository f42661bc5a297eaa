* ladder: the trimmed reference taps, a resistor string fed from the bias cell (R4).
* .subckt ladder iref trim2 trim1 trim0 vref vpre vlo vhi vss
*
* iref enters the top of a 59 kohm string; the bias cell holds the top at about 0.595 V
* (V(iref) = 1.52 V(a), VDD-independent), so about 10 uA flows and every tap is a fixed
* fraction of the top, whatever rfac: vlo 0.25, vpre 0.35, vhi 0.45 V (these follow the
* string, not the trim), and eight trim taps t0..t7 from 0.496 to 0.590 V in 13.5 mV steps;
* code 4 (3'b100, the default) gives vref = 0.550 V.
* Filtering: 30 pF on the top node (1/(2 pi 59k 30p) = 90 kHz at tt) attenuates VDD ripple
* that reaches iref as a current, about 50 dB at 50 MHz. Below about 1 MHz the bias cell's
* amplifier drives the top, so its noise reaches the taps unfiltered: the ldo filters vref
* (doc/failures/model-jitter-regulator.md). 2 pF on each output holds it against the gate it
* drives (and the mux's charge when trim changes).
* Trim mux: a 3-level tree with no decoder and no supply: in each 2:1 cell the "bit = 0"
* input passes through a PMOS (gate on the bit: on at 0 V with vsg about 0.55 V) and the
* "bit = 1" input through an slvt NMOS (gate on the bit: at VDD its vgs is only 0.07-0.17 V,
* weak, so 16 fins). The ldo filters vref through 100 kohm into 10 pF: the mux's path stays
* near 10-27 kohm, and its 4-fin PMOS slew that capacitor at the start (1 fin took 2 us). The off
* devices leak 20-100x less than the on ones conduct: the tap error stays under 1 mV.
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
Nrn vref trim2 q1 vss nmos_slvt nfin=16 l=20n            $ bit high: the other tap; slvt, 16 fins: conducts at vgs 0.07-0.17 V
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
