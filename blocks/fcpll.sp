* fcpll top level
.subckt fcpll ref en_reg en_ring en_loop preset rstb m1 m0 b4 b3 b2 b1 b0 trim2 trim1 trim0
+ ck0 ck90 ck180 ck270 fb inwin vc_lo vc_hi vctrl vreg vdd vss

* supply path: VDD-independent currents, the ladder's taps, the regulator
xbias   iref ibias_cp ibias_ota en_reg vdd vss bias
xladder iref trim2 trim1 trim0 vref vpre vlo vhi vss ladder
xldo    vref vreg ibias_ota en_reg vdd vss ldo

* loop: detector, pump, filter, window comparators
xpfd  ref fb up upb dn dnb inwin en_loop vdd vss pfd
xcp   up upb dn dnb vctrl vpre preset ibias_cp en_loop vdd vss cp
xlpf  vctrl vss lpf
xvwin vctrl vlo vhi vc_lo vc_hi en_loop vdd vss vwin

* ring and its band bank, on vreg
xring vctrl vreg en_ring p0 p1 p2 p3 n0 n1 n2 n3 vss ring
xbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg vss bandbank

* dividers: the tap on p0 is inside div2; the output of divn is restored to VDD for the detector
xdiv2 p0 d2q d2qb vreg vss div2
xdivn d2q m1 m0 rstb fb vreg vdd vss divn

* output buffers: ck0 = p0, ck90 = p2, ck180 = n0, ck270 = n2; dummies on p1 p3 n1 n3 so that
* every ring node carries the same buffer input
xob0   p0 ck0   vreg vdd vss outbuf
xob90  p2 ck90  vreg vdd vss outbuf
xob180 n0 ck180 vreg vdd vss outbuf
xob270 n2 ck270 vreg vdd vss outbuf
xobd1  p1 dmy1 vreg vdd vss outbuf
xobd3  p3 dmy3 vreg vdd vss outbuf
xobd5  n1 dmy5 vreg vdd vss outbuf
xobd7  n3 dmy7 vreg vdd vss outbuf

* wire loads of the nets between cells
Cw_iref      iref      vss {cwire*cfac}
Cw_ibias_cp  ibias_cp  vss {cwire*cfac}
Cw_ibias_ota ibias_ota vss {cwire*cfac}
Cw_vref      vref      vss {cwire*cfac}
Cw_vpre      vpre      vss {cwire*cfac}
Cw_vlo       vlo       vss {cwire*cfac}
Cw_vhi       vhi       vss {cwire*cfac}
Cw_vreg      vreg      vss {cwire*cfac}
Cw_up        up        vss {cwire*cfac}
Cw_upb       upb       vss {cwire*cfac}
Cw_dn        dn        vss {cwire*cfac}
Cw_dnb       dnb       vss {cwire*cfac}
Cw_vctrl     vctrl     vss {cwire*cfac}
Cw_p0        p0        vss {cwire*cfac}
Cw_p1        p1        vss {cwire*cfac}
Cw_p2        p2        vss {cwire*cfac}
Cw_p3        p3        vss {cwire*cfac}
Cw_n0        n0        vss {cwire*cfac}
Cw_n1        n1        vss {cwire*cfac}
Cw_n2        n2        vss {cwire*cfac}
Cw_n3        n3        vss {cwire*cfac}
Cw_d2q       d2q       vss {cwire*cfac}
Cw_d2qb      d2qb      vss {cwire*cfac}
Cw_fb        fb        vss {cwire*cfac}
Cw_dmy1      dmy1      vss {cwire*cfac}
Cw_dmy3      dmy3      vss {cwire*cfac}
Cw_dmy5      dmy5      vss {cwire*cfac}
Cw_dmy7      dmy7      vss {cwire*cfac}
.ends fcpll
