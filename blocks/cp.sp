* Charge pump
.subckt cp up upb dn dnb vctrl vpre preset ibias en vdd vss

* ---- enable and preset control ---------------------------------------------------
Nienp enb en vdd vdd pmos_rvt nfin=2 l=20n     $ en inverter: drives two small gates
Nienn enb en vss vss nmos_rvt nfin=2 l=20n     $ en inverter
Nippp prb preset vdd vdd pmos_rvt nfin=4 l=20n $ preset inverter: drives the TG PMOS (48 fins)
Nippn prb preset vss vss nmos_rvt nfin=4 l=20n $ preset inverter

* ---- NMOS reference diode (10 uA) and the en pull-down --------------------------------
Nd0a ibias ibias d0x vss nmos_lvt nfin=6 l=20n  $ diode, 3-stack x 6 fins: 1/8 of the 3 x 48 sink
Nd0b d0x ibias d0y vss nmos_lvt nfin=6 l=20n    $ stack: longer effective length, better ro
Nd0c d0y ibias vss vss nmos_lvt nfin=6 l=20n    $ stack
Ndis ibias enb vss vss nmos_rvt nfin=2 l=20n    $ en low: gate of every NMOS source to vss

* ---- NMOS sink, Idn = 80 uA (3 x 48 = 144 fin-units) --------------------------------
Nmna sn ibias mna vss nmos_lvt nfin=48 l=20n    $ 3-stack x 48: 144 fin-units, weak inversion for headroom (R9)
Nmnb mna ibias mnb vss nmos_lvt nfin=48 l=20n   $ stack
Nmnc mnb ibias vss vss nmos_lvt nfin=48 l=20n   $ stack

* ---- NMOS Mn2 (80 uA) into the PMOS diode; equal to Mn so that Iup tracks Idn ---------
Nm2a vbp ibias m2a vss nmos_lvt nfin=48 l=20n   $ same as Mn: matched copy of Idn (144 units)
Nm2b m2a ibias m2b vss nmos_lvt nfin=48 l=20n   $ stack
Nm2c m2b ibias vss vss nmos_lvt nfin=48 l=20n   $ stack

* ---- PMOS diode and source, Iup = 80 uA (2 x 64 = 128 fin-units) ----------------------
Ndpa dpx vbp vdd vdd pmos_lvt nfin=64 l=20n     $ diode, 2-stack x 64: same as the source Mp
Ndpb vbp vbp dpx vdd pmos_lvt nfin=64 l=20n     $ stack
Npdis vbp en vdd vdd pmos_rvt nfin=2 l=20n      $ en low: PMOS source gate to vdd
Nmpa mpx vbp vdd vdd pmos_lvt nfin=64 l=20n     $ 2-stack, not 3: headroom at ss_hot, vctrl 0.5 V
Nmpb sp vbp mpx vdd pmos_lvt nfin=64 l=20n      $ stack (128 fin-units, R9)

* ---- steering switches (slvt: least drop; up and down alike in delay) ---------------
Nsup vctrl upb sp vdd pmos_slvt nfin=64 l=20n   $ up: 64 fins, the source's headroom at vctrl 0.45 V (24 fins dropped 53 mV at 104 uA, slow devices, R x0.8)
Nsud dump up sp vdd pmos_slvt nfin=64 l=20n     $ up off: sp -> dump (matches the up switch)
Nsdn vctrl dn sn vss nmos_slvt nfin=16 l=20n    $ dn: small drop at vctrl 0.20 V, ss_hot
Nsdd dump dnb sn vss nmos_slvt nfin=16 l=20n    $ dn off: dump -> sn (matches the dn switch)

* ---- replica buffer: dump follows vctrl (5T OTA in unity gain, about 1.8 Icp tail) ----
* A lone pulse leaves one source on the dump node: 80 uA out (up alone) or in (dn alone), so
* the tail must exceed Icp down to the window's low end, where it has least headroom (R15).
* The capacitor on dump takes the edge of each lone pulse (8 fC at 100 ps: 8 mV).
Nra1 ra vctrl rt vss nmos_slvt nfin=128 l=20n    $ + input; slvt, weak inversion: low Vgs keeps the tail's drain up at vctrl 0.25 V
Nra2 dump dump rt vss nmos_slvt nfin=128 l=20n   $ - input tied to the output (unity gain)
Nrl1a rax ra vdd vdd pmos_slvt nfin=48 l=20n     $ mirror load, diode side, 2-stack: less offset from its output conductance
Nrl1b ra ra rax vdd pmos_slvt nfin=48 l=20n      $ stack
Nrl2a rdx ra vdd vdd pmos_slvt nfin=48 l=20n     $ mirror load, output side; slvt for headroom at vctrl 0.50 V, ss_hot
Nrl2b dump ra rdx vdd pmos_slvt nfin=48 l=20n    $ stack
Nrta rt ibias vss vss nmos_lvt nfin=30 l=20n     $ tail, one device: 145 uA at vctrl 0.35 V, 115 uA at 0.25 V (tt, ss_hot)
Cdump dump vss {1p*cfac}                         $ holds dump through a lone pulse

* ---- preset switch: vctrl tied to vpre while preset is high -------------------------
Nprn vctrl preset vpre vss nmos_lvt nfin=48 l=20n  $ TG, 48 + 48 fins: 10 pF in < 20 ns at ss_hot (24 took 19.7 ns)
Nprp vctrl prb vpre vdd pmos_lvt nfin=48 l=20n     $ TG PMOS half

* ---- wire loads on every internal net ----------------------------------------------
Cw_enb enb vss {cwire*cfac}
Cw_prb prb vss {cwire*cfac}
Cw_d0x d0x vss {cwire*cfac}
Cw_d0y d0y vss {cwire*cfac}
Cw_sn sn vss {cwire*cfac}
Cw_mna mna vss {cwire*cfac}
Cw_mnb mnb vss {cwire*cfac}
Cw_m2a m2a vss {cwire*cfac}
Cw_m2b m2b vss {cwire*cfac}
Cw_vbp vbp vss {cwire*cfac}
Cw_dpx dpx vss {cwire*cfac}
Cw_mpx mpx vss {cwire*cfac}
Cw_sp sp vss {cwire*cfac}
Cw_dump dump vss {cwire*cfac}
Cw_ra ra vss {cwire*cfac}
Cw_rt rt vss {cwire*cfac}
Cw_rax rax vss {cwire*cfac}
Cw_rdx rdx vss {cwire*cfac}
.ends cp
