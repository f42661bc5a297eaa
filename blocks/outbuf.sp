* Output buffer
.subckt outbuf in out vreg vdd vss
* --- pre-drivers (on vreg) ---
Cc  in g {24f*cfac}                         $ about 5x I1's input: 95 % of the ring's swing at g
Rb  g  xb {21k*rfac}                        $ bias from I1's own output; RC 0.5 ns with Cc, 2.3 periods at 4.5 GHz
Ni1p xb g vreg vreg pmos_slvt nfin=24 l=20n $ slvt: strong inversion over the swing (rvt: weak, 2-3 ps skew);
Ni1n xb g vss  vss  nmos_slvt nfin=24 l=20n $ 24+24: offset sigvt/sqrt(24) sets the skew; about -1 % ring frequency
Ni2p x  xb vreg vreg pmos_rvt nfin=12 l=20n  $ 12: its and the shifter's mismatch set the skew at ss_hot (rvt slow there)
Ni2n x  xb vss  vss  nmos_rvt nfin=12 l=20n  $ as Ni2p
* --- level restorer (on VDD) ---
* Each side's pull-up is the cross-coupled PMOS in series with a PMOS gated by that side's
* own input. While the input is high (vreg) that series PMOS sits at |Vgs| = VDD - vreg,
* nearly off, so the NMOS does not fight a full-on PMOS: the shifter works over a wide
* PMOS/NMOS ratio at every corner (a plain cross-coupled pair at 4 fins failed, see
* doc/failures/outbuf-level-shifter-contention.md). At rest a series pair always has one
* device with its gate at VDD, so nothing conducts statically.
Nla  la  xb vss vss nmos_rvt nfin=6 l=20n      $ pulls A low on in falling; fins doubled with the shifter for its mismatch
Nlb  lb  x  vss vss nmos_rvt nfin=10 l=20n     $ pulls B low: out rising; drives the 8+8 output stage
Nlpa sa  lb vdd vdd pmos_rvt nfin=4 l=20n      $ cross-coupled pull-up of A (light node)
Nlsa la  xb sa  vdd pmos_rvt nfin=4 l=20n      $ series device gated by xb: weak while xb is high
Nlpb sb  la vdd vdd pmos_rvt nfin=16 l=20n      $ cross-coupled pull-up of B: out falling, sized so fall matches rise
Nlsb lb  x  sb  vdd pmos_rvt nfin=16 l=20n      $ series device gated by x: weak while x is high
* --- output stage on VDD ---
Nop  out lb vdd vdd pmos_rvt nfin=8 l=20n      $ 8 fins into 16+16 fins of gate: FO4 on VDD (16 stopped the ff_cold runs)
Non  out lb vss vss nmos_rvt nfin=8 l=20n      $ equal fins: n and p about equally strong on ASAP7
* wire loads on every internal net
Cw_g  g  vss {cwire*cfac}
Cw_xb xb vss {cwire*cfac}
Cw_x  x  vss {cwire*cfac}
Cw_la la vss {cwire*cfac}
Cw_lb lb vss {cwire*cfac}
Cw_sa sa vss {cwire*cfac}
Cw_sb sb vss {cwire*cfac}
.ends outbuf
