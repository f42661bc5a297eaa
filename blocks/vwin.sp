* Window comparators
.subckt vwin vctrl vlo vhi vc_lo vc_hi en vdd vss

* ---- enable ---------------------------------------------------------------------------
Nenp enb en vdd vdd pmos_rvt nfin=2 l=20n       $ en inverter: drives the PMOS source gates
Nenn enb en vss vss nmos_rvt nfin=2 l=20n       $ en inverter, as Nenp

* ---- low comparator: vc_lo = 1 while vctrl < vlo ----------------------------------------
Nlt1 lt1 enb vdd vdd pmos_rvt nfin=1 l=20n      $ tail, 4-stack x 1 fin, gate at 0: about 4 uA
Nlt2 lt2 enb lt1 vdd pmos_rvt nfin=1 l=20n      $ stack, as Nlt1
Nlt3 lt3 enb lt2 vdd pmos_rvt nfin=1 l=20n      $ stack, as Nlt1
Nlt4 lts enb lt3 vdd pmos_rvt nfin=1 l=20n      $ stack, as Nlt1
Nlp1 ld vctrl lts vdd pmos_slvt nfin=4 l=20n    $ input pair, slvt: tail node about 0.47 V at 0.25 V in
Nlp2 lo1 vlo lts vdd pmos_slvt nfin=4 l=20n     $ input pair (matched to Nlp1)
Nln1a ld ld lnx vss nmos_lvt nfin=2 l=20n       $ mirror load, diode side, 2-stack: more gain
Nln1b lnx ld vss vss nmos_lvt nfin=2 l=20n      $ stack, as Nln1a
Nln2a lo1 ld lny vss nmos_lvt nfin=2 l=20n      $ mirror load, output side: lo1 low when vctrl < vlo
Nln2b lny ld vss vss nmos_lvt nfin=2 l=20n      $ stack, as Nln2a
Nls1a lo2 lo1 lsx vss nmos_lvt nfin=4 l=20n     $ second stage, 2-stack x 4: twice the diode (tail current)
Nls1b lsx lo1 vss vss nmos_lvt nfin=4 l=20n     $ stack, as Nls1a
Nll1 ll1 enb vdd vdd pmos_rvt nfin=1 l=20n      $ second-stage load: same 4-stack as the tail
Nll2 ll2 enb ll1 vdd pmos_rvt nfin=1 l=20n      $ stack, as Nll1
Nll3 ll3 enb ll2 vdd pmos_rvt nfin=1 l=20n      $ stack, as Nll1
Nll4 lo2 enb ll3 vdd pmos_rvt nfin=1 l=20n      $ stack, as Nll1
Nlof lo2 enb vss vss nmos_rvt nfin=1 l=20n      $ en low: lo2 low, so vc_lo = 0
Nli1p lo3 lo2 vdd vdd pmos_lvt nfin=1 l=20n     $ squaring inverter: 1 fin, its load is the 2 + 2 fin output inverter
Nli1n lo3 lo2 vss vss nmos_lvt nfin=1 l=20n     $ as Nli1p
Nli2p vc_lo lo3 vdd vdd pmos_lvt nfin=2 l=20n   $ output inverter (drives the logic)
Nli2n vc_lo lo3 vss vss nmos_lvt nfin=2 l=20n   $ output inverter, as Nli2p

* ---- high comparator: vc_hi = 1 while vctrl > vhi ---------------------------------------
Nht1 ht1 en vss vss nmos_rvt nfin=1 l=20n       $ tail, 4-stack x 1 fin, gate at VDD: a few uA
Nht2 ht2 en ht1 vss nmos_rvt nfin=1 l=20n       $ stack, as Nht1
Nht3 ht3 en ht2 vss nmos_rvt nfin=1 l=20n       $ stack, as Nht1
Nht4 hts en ht3 vss nmos_rvt nfin=1 l=20n       $ stack, as Nht1
Nhn1 hd vctrl hts vss nmos_slvt nfin=4 l=20n    $ input pair, slvt: tail node about 0.25 V at 0.45 V in
Nhn2 ho1 vhi hts vss nmos_slvt nfin=4 l=20n     $ input pair (matched to Nhn1)
Nhp1a hpx hd vdd vdd pmos_lvt nfin=2 l=20n      $ mirror load, diode side, 2-stack
Nhp1b hd hd hpx vdd pmos_lvt nfin=2 l=20n       $ stack, as Nhp1a
Nhp2a hpy hd vdd vdd pmos_lvt nfin=2 l=20n      $ mirror load, output side: ho1 high when vctrl > vhi
Nhp2b ho1 hd hpy vdd pmos_lvt nfin=2 l=20n      $ stack, as Nhp2a
Nhs1a hsx ho1 vdd vdd pmos_lvt nfin=4 l=20n     $ second stage, 2-stack x 4: twice the diode
Nhs1b ho2 ho1 hsx vdd pmos_lvt nfin=4 l=20n     $ stack, as Nhs1a
Nhl1 hl1 en vss vss nmos_rvt nfin=1 l=20n       $ second-stage load: same 4-stack as the tail
Nhl2 hl2 en hl1 vss nmos_rvt nfin=1 l=20n       $ stack, as Nhl1
Nhl3 hl3 en hl2 vss nmos_rvt nfin=1 l=20n       $ stack, as Nhl1
Nhl4 ho2 en hl3 vss nmos_rvt nfin=1 l=20n       $ stack, as Nhl1
Nhof ho2 en vdd vdd pmos_rvt nfin=1 l=20n       $ en low: ho2 high, so vc_hi = 0
Nhi1p vc_hi ho2 vdd vdd pmos_lvt nfin=2 l=20n   $ output inverter: vc_hi = NOT ho2
Nhi1n vc_hi ho2 vss vss nmos_lvt nfin=2 l=20n   $ output inverter, as Nhi1p

* ---- wire loads on every internal net ----------------------------------------------------
Cw_enb enb vss {cwire*cfac}
Cw_lt1 lt1 vss {cwire*cfac}
Cw_lt2 lt2 vss {cwire*cfac}
Cw_lt3 lt3 vss {cwire*cfac}
Cw_lts lts vss {cwire*cfac}
Cw_ld ld vss {cwire*cfac}
Cw_lnx lnx vss {cwire*cfac}
Cw_lny lny vss {cwire*cfac}
Cw_lo1 lo1 vss {cwire*cfac}
Cw_lsx lsx vss {cwire*cfac}
Cw_ll1 ll1 vss {cwire*cfac}
Cw_ll2 ll2 vss {cwire*cfac}
Cw_ll3 ll3 vss {cwire*cfac}
Cw_lo2 lo2 vss {cwire*cfac}
Cw_lo3 lo3 vss {cwire*cfac}
Cw_ht1 ht1 vss {cwire*cfac}
Cw_ht2 ht2 vss {cwire*cfac}
Cw_ht3 ht3 vss {cwire*cfac}
Cw_hts hts vss {cwire*cfac}
Cw_hd hd vss {cwire*cfac}
Cw_hpx hpx vss {cwire*cfac}
Cw_hpy hpy vss {cwire*cfac}
Cw_ho1 ho1 vss {cwire*cfac}
Cw_hsx hsx vss {cwire*cfac}
Cw_hl1 hl1 vss {cwire*cfac}
Cw_hl2 hl2 vss {cwire*cfac}
Cw_hl3 hl3 vss {cwire*cfac}
Cw_ho2 ho2 vss {cwire*cfac}
.ends vwin
