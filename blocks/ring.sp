* Ring oscillator and its current sources
* ringbias: the ring's current sources
.subckt ringbias vctrl vreg enr vtop vss
* fixed current reference: Vgs of Nr1 across Rr, about 35 uA at tt
* Its current does not follow vreg (0.1 % for 10 mV): keep y well below vreg so Npy stays
* saturated. It starts from the control branch's small share into y (Nps, only while the
* filter is bypassed) and the start-up pull on z below.
Nr1 y x vss vss nmos_slvt nfin=64 l=20n            $ weak inversion: Vgs about 0.17 V, y low enough for Npy
Nr2 z y x vss nmos_slvt nfin=64 l=20n              $ follower onto Rr, low Vgs for the same reason
Rr x vss {5.7k*rfac}                               $ sets the fixed current, so the ring's frequency (x 1/rfac)
Npz1 zm z vreg vreg pmos_slvt nfin=32 l=20n        $ reference diode, 2-stack; drives only Npy
Npz2 z z zm vreg pmos_slvt nfin=32 l=20n           $ second of the diode stack
Ncz vreg z vreg vreg pmos_slvt nfin=256 l=20n      $ MOS cap on z: slows the mirror path (positive loop) against Nr1; without it the loop rang near 1 GHz
Npy1 ym z vreg vreg pmos_slvt nfin=32 l=20n        $ feeds Nr1 with the reference current (1:1)
Npy2 y z ym vreg pmos_slvt nfin=32 l=20n           $ second of the stack
Nps y zc psm vreg pmos_slvt nfin=1 l=20n           $ start-up: a small share of the control current into y
Npsw psm e1 vreg vreg pmos_rvt nfin=2 l=20n        $ Nps only during the start drive (e1 low), when the filter is bypassed too: no vctrl path behind the filter, and zh is at its running level by en_ring

* start-up: while y sits low (the reference near its zero state), pull z down
Nsi1n su y vss vss nmos_slvt nfin=4 l=20n          $ sense inverter, strong N: trips near 0.2 V; y sits near 0.34 V
Nsi1p su y vreg vreg pmos_rvt nfin=1 l=20n         $ weak P of the sense inverter
Nsu z su vss vss nmos_rvt nfin=8 l=20n             $ start-up pull on z, off once y is up

* head bias: a push-pull node zh for the head gates (about 1 pF). A diode pulls zh up, a PMOS
* follower from zd pulls it down, so a kick either way settles in tens of ps (the benches start
* the ring from `uic` with the devices' inner nodes at 0 V). The replica sets zd:
* 5 x the reference through a diode and a follower-diode of half the main pair's size.
Nsk zd x vss vss nmos_slvt nfin=320 l=20n          $ 5 x Nr1 from its gate: about 175 uA into the replica
Nqd1 qm zq vreg vreg pmos_slvt nfin=160 l=20n      $ replica diode, 2-stack as the head
Nqd2 zq zq qm vreg pmos_slvt nfin=160 l=20n        $ second of the replica diode stack
Nqf zd zd zq vreg pmos_slvt nfin=160 l=20n         $ replica follower, diode-connected: zd one Vsg below zq
Nhd1 hm zh vreg vreg pmos_slvt nfin=320 l=20n      $ head diode, 2-stack: 2 x the replica, about 350 uA; the fixed head is 9.2 x
Nhd2 zh zh hm vreg pmos_slvt nfin=320 l=20n        $ second of the head diode stack
Nhp zh zd vss vss pmos_slvt nfin=320 l=20n         $ pull-down follower: zh = zq at 2 x the replica current
* gate of Nhp in the replica's ratio; its current rises steeply as zh rises above zq

* control transconductor: vctrl on a degenerated NMOS, linear from 0.2 to 0.5 V
Nvi zc vctrl sc vss nmos_slvt nfin=400 l=20n       $ weak to moderate inversion, gm Rc 2-7: gain flat within 10 %
Rc sc vss {1.67k*rfac}                             $ degeneration: about 0.5 mA/V into the control diode
Npc zc zc vreg vreg pmos_slvt nfin=240 l=20n       $ control diode, one level, 10 x the first cut: zc settles in tens of ps

* head: current sources from vreg into vhf and vhc set the ring current (R10, R11); the control head
* carries all of Kvco (Nps is off in running), so no vctrl path passes the filter
Nhf1 hfm zhf vreg vreg pmos_slvt nfin=2944 l=20n    $ fixed head, 2-stack (flicker, output resistance): 9.2 x the head diode (was 9 x: makes up Nps's share at mid-window)
Nhf2 vhf zhf hfm vreg pmos_slvt nfin=2944 l=20n    $ second of the stack; about 0.15 V across the pair at tt

* head gate filter (R17): the fixed head's gates zhf follow zh through Rf and sit on Cf to
* vreg, so the reference's noise (90 x its current) reaches vtop only below about 20 kHz and
* vreg ripple does not move Vsg. Rf's own noise then sets the head's noise near 1 MHz:
* it falls as 1/(sqrt(Rf) Cf), so Rf is large; the heads' gate leakage through Rf sets its top.
Rf zh zhf {400k*rfac}                              $ 400 kohm: 1 MHz noise 5.5 x lower at tt; leakage offset about 0.3 mV at ss_hot
Cf zhf vreg {20p*cfac}                             $ 20 pF: 8 us with Rf; the start drive below charges it within about 1.2 ns
Nbyp zh ed zhf vreg pmos_slvt nfin=4096 l=20n      $ bypass of Rf while ed is low: about 8 ohm, 20 pF within about 1.2 ns; turns off on ed's slow ramp, so its channel charge goes to zh
* start drive on zh while e1 is low (about 30 ns after vreg is up): copies of the head diode and
* follower, about 8 x, so that zh can charge Cf through the bypass. They turn off while the
* bypass is still on, so their small level error leaves with them.
Nsdw sd1 e1bb vreg vreg pmos_rvt nfin=5120 l=20n   $ switch of the diode copy: rvt for its leakage into zh when off (ss_hot)
Nsd1 sd2 zh sd1 vreg pmos_slvt nfin=2560 l=20n     $ diode copy, 2-stack as Nhd1/Nhd2, 8 x
Nsd2 zh zh sd2 vreg pmos_slvt nfin=2560 l=20n      $ second of the copy's stack
Nsp zh zd spm vss pmos_slvt nfin=2304 l=20n        $ follower copy, 7.2 x Nhp: with the switch's drop in the diode copy, zh within about 1 % of its own level
Nspw spm e1b vss vss nmos_rvt nfin=640 l=20n       $ switch of the follower copy, rvt for its leakage
* delayed enables: e1 from vreg (start drive, about 30 ns; it follows a slow vreg, so the drive
* stays off in the IP's own start) and ed from enr (bypass and Nps, held low while e1 is and
* while enr is, then about 40 ns more)
Nedi1n enrb enr vss vss nmos_rvt nfin=1 l=20n      $ enr inverted, for the resets
Nedi1p enrb enr vreg vreg pmos_rvt nfin=1 l=20n    $ pair of Nedi1n
Rd1 vreg e1 {300k*rfac}                            $ e1: 30 ns at tt
Cd1 e1 vss {100f*cfac}                             $ with Rd1
Ne1an e1b e1 vss vss nmos_slvt nfin=2 l=20n        $ e1b high while e1 is low: strong P, so it rises within tens of ps at a uic start
Ne1ap e1b e1 vreg vreg pmos_slvt nfin=8 l=20n      $ pair of Ne1an
Ne1bn e1bb e1b vss vss nmos_slvt nfin=16 l=20n     $ e1bb drives the 5120-fin switch's gate
Ne1bp e1bb e1b vreg vreg pmos_slvt nfin=4 l=20n    $ pair of Ne1bn
Rd enr ed {150k*rfac}                              $ ed: with the bypass's gate (about 0.7 pF) about 40 ns from 0 to vreg
Cd ed vss {100f*cfac}                              $ with Rd
Nedr ed enrb vss vss nmos_rvt nfin=2 l=20n         $ reset of ed at en low: the bypass is on again at once
Nedh ed e1b vss vss nmos_slvt nfin=8 l=20n         $ holds ed at 0 while the start drive is on (the bypass gate's coupling from zhf lifted it 0.2 V at a uic start)
Nhc vhc zc vreg vreg pmos_slvt nfin=916 l=20n      $ control head, 3.8 x the control diode: it carries the whole Kvco now that Nps is off in running (was 820)

* steering: enrs low runs the ring, high sends the heads' current to the dummy load
Nstf vtop enrs vhf vreg pmos_slvt nfin=12288 l=20n $ fixed head's switch, 1.1 ohm at tt: 2-3 mV, 0.35 % of range_high at ss_hot, 0 C; larger ones load vtop and slow the ring's start (24576 fins: 1.1 % of range_high)
Nstc vtop enrs vhc vreg pmos_slvt nfin=4096 l=20n  $ control head's switch, the same drop at vctrl 0.5 V (0.7 mA at tt)
Ndmf vhf enrs vss vss nmos_slvt nfin=80 l=20n      $ dummy load of the fixed head, near saturation at its current: vhf 0.27-0.37 V, the head within 0.2 mA of its running current
Ndmc vhc enrs vss vss nmos_slvt nfin=20 l=20n      $ dummy load of the control head, as Ndmf at vpre (0.35 V); off while running, only its leakage then
Nes1n es1 enr vss vss nmos_slvt nfin=4 l=20n       $ enr inverted, taper x4 to the steering gates
Nes1p es1 enr vreg vreg pmos_slvt nfin=4 l=20n     $ pair of Nes1n
Nes2n es2 es1 vss vss nmos_slvt nfin=16 l=20n      $ taper x4
Nes2p es2 es1 vreg vreg pmos_slvt nfin=16 l=20n    $ pair of Nes2n
Nesn enrs es2 vss vss nmos_slvt nfin=128 l=20n     $ pulls the switches' gates (about 1 pF) to vss within about 0.1 ns at en_ring
Nesp enrs es2 vreg vreg pmos_slvt nfin=32 l=20n    $ pair of Nesn: the switch-off at disable is not timed

* wire loads on the internal nets
Cw_x x vss {cwire*cfac}
Cw_y y vss {cwire*cfac}
Cw_z z vss {cwire*cfac}
Cw_zm zm vss {cwire*cfac}
Cw_su su vss {cwire*cfac}
Cw_zd zd vss {cwire*cfac}
Cw_zq zq vss {cwire*cfac}
Cw_qm qm vss {cwire*cfac}
Cw_zh zh vss {cwire*cfac}
Cw_hm hm vss {cwire*cfac}
Cw_ym ym vss {cwire*cfac}
Cw_sc sc vss {cwire*cfac}
Cw_zc zc vss {cwire*cfac}
Cw_hfm hfm vss {cwire*cfac}
Cw_zhf zhf vss {cwire*cfac}
Cw_ed ed vss {cwire*cfac}
Cw_e1 e1 vss {cwire*cfac}
Cw_e1b e1b vss {cwire*cfac}
Cw_e1bb e1bb vss {cwire*cfac}
Cw_sd1 sd1 vss {cwire*cfac}
Cw_sd2 sd2 vss {cwire*cfac}
Cw_spm spm vss {cwire*cfac}
Cw_enrb enrb vss {cwire*cfac}
Cw_psm psm vss {cwire*cfac}
Cw_vhf vhf vss {cwire*cfac}
Cw_vhc vhc vss {cwire*cfac}
Cw_es1 es1 vss {cwire*cfac}
Cw_es2 es2 vss {cwire*cfac}
Cw_enrs enrs vss {cwire*cfac}
.ends ringbias

* ring: the oscillator's stages
.subckt ring vctrl vreg en p0 p1 p2 p3 n0 n1 n2 n3 vss
* enable buffer on vreg (R1), tapered: en -> e1 (2 fins) -> e2 (8) and enr (32); e2 -> enb (32)
Nei1n e1 en vss vss nmos_rvt nfin=2 l=20n          $ rvt input: the PMOS stays off at en = VDD > vreg
Nei1p e1 en vreg vreg pmos_rvt nfin=2 l=20n        $ pair of Nei1n
Nei2n e2 e1 vss vss nmos_slvt nfin=8 l=20n         $ taper x4
Nei2p e2 e1 vreg vreg pmos_slvt nfin=8 l=20n       $ pair of Nei2n
Nei3n enb e2 vss vss nmos_slvt nfin=32 l=20n       $ taper x4: drives the low-side clamps
Nei3p enb e2 vreg vreg pmos_slvt nfin=32 l=20n     $ pair of Nei3n
Nei4n enr e1 vss vss nmos_slvt nfin=32 l=20n       $ drives the foot, the bias switches and the high-side clamps
Nei4p enr e1 vreg vreg pmos_slvt nfin=32 l=20n     $ pair of Nei4n

* current sources (fixed and control heads) into the top rail
xheads vctrl vreg enr vtop vss ringbias
* foot: enable switch, its drop lifts vbot near 80 mV so the swing centres near 0.25 V
Nft vbot enr vss vss nmos_slvt nfin=220 l=20n      $ triode at vgs = vreg; sized for the swing's centre, not for speed
* stage 0: inputs n3 (p-side), p3 (n-side)
Nm0pn p0 n3 vbot vss nmos_slvt nfin=400 l=20n   $ main pair: slvt for speed at 0.55 V; N 400 against P 580 for equal 20-80 % edges (R25)
Nm0pp p0 n3 vtop vreg pmos_slvt nfin=580 l=20n          $ main pair of stage 0: P 580 against N 400, so the 20-80 % rise equals the fall (23.8 / 23.4 ps at tt, model bench); P = N fins gave 26.6 / 21.2
Nm0nn n0 p3 vbot vss nmos_slvt nfin=400 l=20n           $ main pair of stage 0, as Nm0pn
Nm0np n0 p3 vtop vreg pmos_slvt nfin=580 l=20n          $ main pair of stage 0, as Nm0pp
Nx0pn p0 n0 vbot vss nmos_slvt nfin=120 l=20n   $ cross pair at about 1/4 of main: holds p/n complementary without slowing the edge (144 / 100 moved the edges by 0.1 ps)
Nx0pp p0 n0 vtop vreg pmos_slvt nfin=120 l=20n          $ cross pair of stage 0, as Nx0pn
Nx0nn n0 p0 vbot vss nmos_slvt nfin=120 l=20n           $ cross pair of stage 0, as Nx0pn
Nx0np n0 p0 vtop vreg pmos_slvt nfin=120 l=20n          $ cross pair of stage 0, as Nx0pn
* stage 1: inputs p0 (p-side), n0 (n-side)
Nm1pn p1 p0 vbot vss nmos_slvt nfin=400 l=20n           $ as stage 0 (main pair): all stages alike
Nm1pp p1 p0 vtop vreg pmos_slvt nfin=580 l=20n          $ as stage 0 (main pair): all stages alike
Nm1nn n1 n0 vbot vss nmos_slvt nfin=400 l=20n           $ as stage 0 (main pair): all stages alike
Nm1np n1 n0 vtop vreg pmos_slvt nfin=580 l=20n          $ as stage 0 (main pair): all stages alike
Nx1pn p1 n1 vbot vss nmos_slvt nfin=120 l=20n           $ as stage 0 (cross pair at 1/4 of main): all stages alike
Nx1pp p1 n1 vtop vreg pmos_slvt nfin=120 l=20n          $ as stage 0 (cross pair at 1/4 of main): all stages alike
Nx1nn n1 p1 vbot vss nmos_slvt nfin=120 l=20n           $ as stage 0 (cross pair at 1/4 of main): all stages alike
Nx1np n1 p1 vtop vreg pmos_slvt nfin=120 l=20n          $ as stage 0 (cross pair at 1/4 of main): all stages alike
* stage 2: inputs p1 (p-side), n1 (n-side)
Nm2pn p2 p1 vbot vss nmos_slvt nfin=400 l=20n           $ as stage 0 (main pair): all stages alike
Nm2pp p2 p1 vtop vreg pmos_slvt nfin=580 l=20n          $ as stage 0 (main pair): all stages alike
Nm2nn n2 n1 vbot vss nmos_slvt nfin=400 l=20n           $ as stage 0 (main pair): all stages alike
Nm2np n2 n1 vtop vreg pmos_slvt nfin=580 l=20n          $ as stage 0 (main pair): all stages alike
Nx2pn p2 n2 vbot vss nmos_slvt nfin=120 l=20n           $ as stage 0 (cross pair at 1/4 of main): all stages alike
Nx2pp p2 n2 vtop vreg pmos_slvt nfin=120 l=20n          $ as stage 0 (cross pair at 1/4 of main): all stages alike
Nx2nn n2 p2 vbot vss nmos_slvt nfin=120 l=20n           $ as stage 0 (cross pair at 1/4 of main): all stages alike
Nx2np n2 p2 vtop vreg pmos_slvt nfin=120 l=20n          $ as stage 0 (cross pair at 1/4 of main): all stages alike
* stage 3: inputs p2 (p-side), n2 (n-side)
Nm3pn p3 p2 vbot vss nmos_slvt nfin=400 l=20n           $ as stage 0 (main pair): all stages alike
Nm3pp p3 p2 vtop vreg pmos_slvt nfin=580 l=20n          $ as stage 0 (main pair): all stages alike
Nm3nn n3 n2 vbot vss nmos_slvt nfin=400 l=20n           $ as stage 0 (main pair): all stages alike
Nm3np n3 n2 vtop vreg pmos_slvt nfin=580 l=20n          $ as stage 0 (main pair): all stages alike
Nx3pn p3 n3 vbot vss nmos_slvt nfin=120 l=20n           $ as stage 0 (cross pair at 1/4 of main): all stages alike
Nx3pp p3 n3 vtop vreg pmos_slvt nfin=120 l=20n          $ as stage 0 (cross pair at 1/4 of main): all stages alike
Nx3nn n3 p3 vbot vss nmos_slvt nfin=120 l=20n           $ as stage 0 (cross pair at 1/4 of main): all stages alike
Nx3np n3 p3 vtop vreg pmos_slvt nfin=120 l=20n          $ as stage 0 (cross pair at 1/4 of main): all stages alike
* enable clamps: every node carries one 2-fin NMOS and one 2-fin PMOS (one active, one dummy),
* so all eight nodes are loaded alike (quadrature)
Nkp0n p0 enb vss vss nmos_rvt nfin=2 l=20n        $ pulls p0 low while disabled
Nkp0p p0 vreg vreg vreg pmos_rvt nfin=2 l=20n     $ dummy (off), 2 fins as the clamps: every node loaded alike
Nkp1n p1 vss vss vss nmos_rvt nfin=2 l=20n        $ dummy (off), 2 fins as the clamps: every node loaded alike
Nkp1p p1 enr vreg vreg pmos_rvt nfin=2 l=20n      $ pulls p1 to vreg while disabled
Nkp2n p2 enb vss vss nmos_rvt nfin=2 l=20n        $ pulls p2 low while disabled
Nkp2p p2 vreg vreg vreg pmos_rvt nfin=2 l=20n     $ dummy (off), 2 fins as the clamps: every node loaded alike
Nkp3n p3 vss vss vss nmos_rvt nfin=2 l=20n        $ dummy (off), 2 fins as the clamps: every node loaded alike
Nkp3p p3 enr vreg vreg pmos_rvt nfin=2 l=20n      $ pulls p3 to vreg while disabled
Nkn0n n0 vss vss vss nmos_rvt nfin=2 l=20n        $ dummy (off), 2 fins as the clamps: every node loaded alike
Nkn0p n0 enr vreg vreg pmos_rvt nfin=2 l=20n      $ pulls n0 to vreg while disabled
Nkn1n n1 enb vss vss nmos_rvt nfin=2 l=20n        $ pulls n1 low while disabled
Nkn1p n1 vreg vreg vreg pmos_rvt nfin=2 l=20n     $ dummy (off), 2 fins as the clamps: every node loaded alike
Nkn2n n2 vss vss vss nmos_rvt nfin=2 l=20n        $ dummy (off), 2 fins as the clamps: every node loaded alike
Nkn2p n2 enr vreg vreg pmos_rvt nfin=2 l=20n      $ pulls n2 to vreg while disabled
Nkn3n n3 enb vss vss nmos_rvt nfin=2 l=20n        $ pulls n3 low while disabled
Nkn3p n3 vreg vreg vreg pmos_rvt nfin=2 l=20n     $ dummy (off), 2 fins as the clamps: every node loaded alike
* gate loads: an N and a P MOS capacitor on every node set the node's fixed capacitance, tied
* to vbot and vtop so that vreg does not change it; a MOS load grows at ff (lower Vt) where
* the ideal bank shrinks (cfac 0.8)
Ndp0n vbot p0 vbot vbot nmos_slvt nfin=1872 l=20n   $ MOS load to vbot: with Ndp0p it sets the node's fixed capacitance
Ndp0p vtop p0 vtop vtop pmos_slvt nfin=1872 l=20n   $ MOS load to vtop (the pair keeps C flat over the swing)
Ndp1n vbot p1 vbot vbot nmos_slvt nfin=1872 l=20n          $ MOS load on this node, as on p0: every node alike
Ndp1p vtop p1 vtop vtop pmos_slvt nfin=1872 l=20n       $ MOS load on this node, as on p0: every node alike
Ndp2n vbot p2 vbot vbot nmos_slvt nfin=1872 l=20n          $ MOS load on this node, as on p0: every node alike
Ndp2p vtop p2 vtop vtop pmos_slvt nfin=1872 l=20n       $ MOS load on this node, as on p0: every node alike
Ndp3n vbot p3 vbot vbot nmos_slvt nfin=1872 l=20n          $ MOS load on this node, as on p0: every node alike
Ndp3p vtop p3 vtop vtop pmos_slvt nfin=1872 l=20n       $ MOS load on this node, as on p0: every node alike
Ndn0n vbot n0 vbot vbot nmos_slvt nfin=1872 l=20n          $ MOS load on this node, as on p0: every node alike
Ndn0p vtop n0 vtop vtop pmos_slvt nfin=1872 l=20n       $ MOS load on this node, as on p0: every node alike
Ndn1n vbot n1 vbot vbot nmos_slvt nfin=1872 l=20n          $ MOS load on this node, as on p0: every node alike
Ndn1p vtop n1 vtop vtop pmos_slvt nfin=1872 l=20n       $ MOS load on this node, as on p0: every node alike
Ndn2n vbot n2 vbot vbot nmos_slvt nfin=1872 l=20n          $ MOS load on this node, as on p0: every node alike
Ndn2p vtop n2 vtop vtop pmos_slvt nfin=1872 l=20n       $ MOS load on this node, as on p0: every node alike
Ndn3n vbot n3 vbot vbot nmos_slvt nfin=1872 l=20n          $ MOS load on this node, as on p0: every node alike
Ndn3p vtop n3 vtop vtop pmos_slvt nfin=1872 l=20n       $ MOS load on this node, as on p0: every node alike
* wire loads on the internal nets
Cw_e1 e1 vss {cwire*cfac}
Cw_e2 e2 vss {cwire*cfac}
Cw_enb enb vss {cwire*cfac}
Cw_enr enr vss {cwire*cfac}
Cw_vtop vtop vss {cwire*cfac}
Cw_vbot vbot vss {cwire*cfac}
.ends ring
