* outbuf: output buffer of one ring phase, pre-drivers on vreg, one level-restoring stage on
* VDD, driving the clock driver's input (an inverter of 16+16 rvt fins on VDD).
* out follows in (non-inverting).
*   in -> I1 (2+2, the ring node's load, equal to the divider tap) -> xb
*   xb -> I2 (vreg) -> x
*   cross-coupled shifter on VDD: x pulls B low, xb pulls A low; the cross-coupled PMOS
*   pair (gates at A and B, always 0 or VDD), each in series with a PMOS gated by its own
*   side's input, restores the high side. No static current flows. out = not B through one
*   VDD inverter.
* Rise and fall are balanced by the skew of the two inputs: xb is one gate earlier than x,
* so A falls first on in falling, which starts B's (slow, PMOS) rise early.
.subckt outbuf in out vreg vdd vss
* --- pre-drivers (on vreg) ---
Ni1p xb in vreg vreg pmos_rvt nfin=2 l=20n     $ 2+2 fins: the load every ring node sees
Ni1n xb in vss  vss  nmos_rvt nfin=2 l=20n     $ as above
Ni2p x  xb vreg vreg pmos_rvt nfin=4 l=20n     $ drives the shifter's B pull-down (6 fins)
Ni2n x  xb vss  vss  nmos_rvt nfin=4 l=20n     $ as above
* --- level restorer (on VDD) ---
* Each side's pull-up is the cross-coupled PMOS in series with a PMOS gated by that side's
* own input. While the input is high (vreg) that series PMOS sits at |Vgs| = VDD - vreg,
* nearly off, so the NMOS does not fight a full-on PMOS: the shifter works over a wide
* PMOS/NMOS ratio at every corner (a plain cross-coupled pair at 4 fins failed, see
* doc/failures/outbuf-level-shifter-contention.md). At rest a series pair always has one
* device with its gate at VDD, so nothing conducts statically.
Nla  la  xb vss vss nmos_rvt nfin=3 l=20n      $ pulls A low on in falling; A only drives the 3-fin PMOS of B
Nlb  lb  x  vss vss nmos_rvt nfin=5 l=20n      $ pulls B low: out rising; drives the 8+8 output stage
Nlpa sa  lb vdd vdd pmos_rvt nfin=2 l=20n      $ cross-coupled pull-up of A (light node)
Nlsa la  xb sa  vdd pmos_rvt nfin=2 l=20n      $ series device gated by xb: weak while xb is high
Nlpb sb  la vdd vdd pmos_rvt nfin=8 l=20n      $ cross-coupled pull-up of B: out falling, sized so fall matches rise
Nlsb lb  x  sb  vdd pmos_rvt nfin=8 l=20n      $ series device gated by x: weak while x is high
* --- output stage on VDD ---
Nop  out lb vdd vdd pmos_rvt nfin=8 l=20n      $ 8 fins into 16+16 fins of gate: FO4 on VDD
Non  out lb vss vss nmos_rvt nfin=8 l=20n      $ equal fins: n and p about equally strong on ASAP7
* wire loads on every internal net
Cw_xb xb vss {cwire*cfac}
Cw_x  x  vss {cwire*cfac}
Cw_la la vss {cwire*cfac}
Cw_lb lb vss {cwire*cfac}
Cw_sa sa vss {cwire*cfac}
Cw_sb sb vss {cwire*cfac}
.ends outbuf
