* Divide-by-2
.subckt div2 clk q qb vreg vss
* --- tap buffer (on vreg) ---
Ntp1 ckb clk vreg vreg pmos_rvt nfin=2 l=20n   $ 2+2 fins: ring node load equal to an outbuf input
Ntn1 ckb clk vss  vss  nmos_rvt nfin=2 l=20n   $ as Ntp1
Ntp2 ck  ckb vreg vreg pmos_rvt nfin=5 l=20n   $ drives the TSPC clock gates (about 9 fins): FO about 2.5
Ntn2 ck  ckb vss  vss  nmos_rvt nfin=5 l=20n   $ equal to the PMOS: ASAP7 n and p fins are about equally strong
* --- TSPC flip-flop, D tied to x (divide by 2) ---
* stage 1, p-latch: a = not x while ck is low
Np1  s1 x  vreg vreg pmos_rvt nfin=3 l=20n     $ series pair: 3 fins each to charge a within a half period at ss
Np2  a  ck s1   vreg pmos_rvt nfin=3 l=20n     $ clocked device of the pair, as Np1
Nn1  a  x  vss  vss  nmos_rvt nfin=2 l=20n     $ single device, stronger than the p pair already
* stage 2, precharged n stage: b precharged high on ck low, evaluates not a on ck high
Np3  b  ck vreg vreg pmos_rvt nfin=2 l=20n     $ precharge has the whole low half period
Nn2  b  a  s2   vss  nmos_rvt nfin=3 l=20n     $ evaluation stack: 3 fins each, the speed path
Nn3  s2 ck vss  vss  nmos_rvt nfin=3 l=20n     $ clocked foot of the stack, as Nn2
* stage 3: x = not b while ck is high, held while ck is low
Np4  x  b  vreg vreg pmos_rvt nfin=3 l=20n     $ pulls x up through one device
Nn4  x  ck s3   vss  nmos_rvt nfin=3 l=20n     $ series pair pulling x down, 3 fins each
Nn5  s3 b  vss  vss  nmos_rvt nfin=3 l=20n     $ as Nn4
* --- output drivers: q = not x, qb = not q ---
Nqp  q  x  vreg vreg pmos_rvt nfin=4 l=20n     $ drives divn's clock input (3+3 fins) and wire: light load on x
Nqn  q  x  vss  vss  nmos_rvt nfin=4 l=20n     $ as Nqp
Nbp  qb q  vreg vreg pmos_rvt nfin=3 l=20n     $ complement for a balanced load or a second consumer
Nbn  qb q  vss  vss  nmos_rvt nfin=3 l=20n     $ as Nbp
* wire loads on every internal net
Cw_ckb ckb vss {cwire*cfac}
Cw_ck  ck  vss {cwire*cfac}
Cw_s1  s1  vss {cwire*cfac}
Cw_a   a   vss {cwire*cfac}
Cw_b   b   vss {cwire*cfac}
Cw_s2  s2  vss {cwire*cfac}
Cw_x   x   vss {cwire*cfac}
Cw_s3  s3  vss {cwire*cfac}
.ends div2
