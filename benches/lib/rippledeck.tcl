# Ripple bench decks: supply sensitivities and the ripple transients

namespace eval fcpll {}

# Tie a line's source to the VDD node instead of ground: band bits, enables and the trim pins
# come from VDD-level drivers, so they carry VDD's ripple (design review R1).
proc fcpll::ripple_pins {lines} {
    set out {}
    foreach l $lines {
        if {[regexp {^(V(?:b\d|t\d|en)\S*) (\S+) 0 \{vdd\}$} $l -> name node]} { set l "$name $node vdd 0" }
        lappend out $l
    }
    return $out
}

# .ic entries of the ring copy `tag` from `op` (fcpll::isf_op), the fixed head's filtered gate
# started at the operating point's Vsg on `vreg` (as fcpll::supply_freqs does).
proc fcpll::ripple_ic {op vreg {tag ""}} {
    set zhf [expr {$vreg - ([dict get $op vreg] - [dict get $op xring.xheads.zhf])}]
    set ic [isf_ic $op $tag $vreg]
    if {[regsub "v\\(xring$tag\\.xheads\\.zhf\\)=\\S+" $ic "v(xring$tag.xheads.zhf)=$zhf" ic] != 1} {
        error "no start value for the fixed head's gate in the ring's operating point"
    }
    return $ic
}

# The supplies' steps of the sensitivity runs: a start at nominal, then vreg up, down, up and
# VDD up, down, up, so that a linear drift cancels in each difference. The ring's frequency
# still settles after its start, faster than linearly: the small VDD gains come last, where
# that settling has least curvature. Returns {vdd vreg} lists, one level a segment.
proc fcpll::ripple_steps {vreg dvdd dvreg} {
    set vdds [list {{vdd}} {{vdd}} {{vdd}} {{vdd}} "{vdd+$dvdd}" "{vdd-$dvdd}" "{vdd+$dvdd}"]
    set up [expr {$vreg + $dvreg}]
    set vregs [list $vreg $up [expr {$vreg - $dvreg}] $up $vreg $vreg $vreg]
    return [list $vdds $vregs]
}

# Supply sensitivities of the ring, buffers and div2: one ring copy at `band` (ring, bank, the
# eight buffers with the clock driver's inputs, div2 with divn's input) on a forced vreg, vctrl
# held at `vc` through the filter, the segments of fcpll::ripple_steps after a start of
# `first`, the vreg segments `vdwell` long (the ring's frequency settles for some nanoseconds
# after a step of vreg) and the VDD segments `dwell`. Writes <tag>.txt; returns the segments'
# start times and lengths.
proc fcpll::ripple_sens {dir tag band vreg vc op dvdd dvreg first dwell vdwell} {
    lassign [ripple_steps $vreg $dvdd $dvreg] vdds vregs
    set dw [concat $first [lrepeat 3 $vdwell] [lrepeat 3 $dwell]]
    set L [list "* ripple bench: supply sensitivities, band $band" {*}[isf_header $dir]]
    lappend L "Vdd vdds 0 [pwl_steps $vdds $dw]" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}" "Ven en vdd 0"
    lappend L {*}[ripple_pins [isf_ring "" $band [pwl_steps $vregs $dw] $vc lpf 1]] [ripple_ic $op $vreg]
    # a twin on a VDD that does not step: the ring's small direct gain from VDD is read against
    # it, since both settle alike after the start and after each step of vreg
    lappend L "Vddq vddqs 0 {vdd}" "Rvddq vddqs vddq 0.1" "Cdecq vddq 0 {10p*cfac}" "Venq enq vddq 0"
    foreach l [ripple_pins [isf_ring _q $band [pwl_steps $vregs $dw] $vc lpf 1]] {
        # twice: a match takes the space that a neighbouring name needs
        foreach k {1 2} { set l [regsub -all {(^|\s)(vdd|en)(\s|$)} $l {\1\2q\3}] }
        lappend L $l
    }
    lappend L [ripple_ic $op $vreg _q]
    set tstop [expr {$first + 3 * $dwell + 3 * $vdwell}]
    set out [file join $dir $tag.txt]
    lappend L ".options method=trap reltol=1e-3 rshunt=1e12 klu" ".tran 1.5p $tstop 0 1.5p uic"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run" "rusage time" \
        "wrdata $out v(p0) v(p2) v(n0) v(n2) v(ck_p0) v(ck_p2) v(ck_n0) v(ck_n2) v(q) v(vdd) v(vreg) i(vmr) v(p0_q)" ".endc" ".end"
    isf_spice $dir $tag $L
    set t 0.0
    set starts {}
    foreach d $dw { lappend starts $t; set t [expr {$t + $d}] }
    return [list $starts $dw]
}

# divn's supply sensitivity: divn at N = 16 clocked as div2's q clocks it (a 0..vreg clock at
# f/2 with 15 ps edges into its 3 + 3 fin input), its output into the detector's fb input (3 +
# 2 lvt fins on VDD), rstb from a VDD-level pin released at 1 ns, the supplies in the steps of
# fcpll::ripple_steps, each `dwell` long after a start of `first`. Writes <tag>.txt; returns the
# segments' start times.
proc fcpll::ripple_divn {dir tag f vreg dvdd dvreg first dwell} {
    lassign [ripple_steps $vreg $dvdd $dvreg] vdds vregs
    set dw [concat $first [lrepeat 6 $dwell]]
    set t [expr {2.0 / $f}]
    set L [list "* ripple bench: divn supply sensitivity" {*}[fcpll::header $dir divn]]
    lappend L "Vdd vdds 0 [pwl_steps $vdds $dw]" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}"
    lappend L "Vreg vregs 0 [pwl_steps $vregs $dw]" "Rreg vregs vreg 0.1"
    lappend L "Vsh sh 0 PULSE(0 1 10p 15p 15p [expr {$t / 2 - 15e-12}] $t)" "Bq qs 0 V = v(vreg) * v(sh)" "Rq qs q 100"
    # N = 16: m1 high, m0 low, from the VDD-level pins
    lappend L "xdivn q vdd 0 rstb fb vreg vdd 0 divn"
    lappend L "Vrstb rstbs vdd PWL(0 {-vdd} 1n {-vdd} 1.02n 0)" "Rrstb rstbs rstb 50"
    lappend L "Nfbp fbi fb vdd vdd pmos_lvt nfin=3 l=20n   \$ detector's fb input" "Nfbn fbi fb 0 0 nmos_lvt nfin=2 l=20n"
    foreach x {q fb fbi rstb vreg} { lappend L "Cw_$x $x 0 {cwire*cfac}" }
    set tstop [expr {$first + 6 * $dwell}]
    lappend L ".options method=trap reltol=1e-3 rshunt=1e12" ".tran 1p $tstop 0 2p uic"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run" "rusage time" \
        "wrdata [file join $dir $tag.txt] v(q) v(fb) v(vdd) v(vreg)" ".endc" ".end"
    isf_spice $dir $tag $L
    set t 0.0
    set starts {}
    foreach d $dw { lappend starts $t; set t [expr {$t + $d}] }
    return $starts
}

# Bias, ladder and regulator (fcpll::isf_regulator) at `trim`, the trim pins from VDD-level
# drivers, with the regulator subcircuit `ldo`
proc fcpll::ripple_regulator {trim ldo} {
    set reg {}
    foreach l [isf_regulator] {
        if {[regexp {^Vt(\d) } $l -> k]} {
            set l [expr {($trim >> $k) & 1 ? "Vt$k trim$k vdd 0" : "Vt$k trim$k 0 0"}]
        } elseif {[regexp {^xldo (.*) ldo$} $l -> pins]} {
            set l "xldo $pins $ldo"
        }
        lappend reg $l
    }
    if {[llength [lsearch -all -regexp $reg {^Vt\d |^xldo }]] != 4} { error "ripple: regulator lines not found" }
    return $reg
}

# A ripple transient: bias, ladder at `trim` and the regulator `ldo` (a mismatch copy from
# `include`, or the nominal one) on VDD through 0.1 ohm with `amp` V at `fm` (0: none), the
# pins from VDD-level drivers, loaded by the ring and bank at `band` with vctrl held at `vc`
# through the filter; loads 1 adds the eight buffers with the clock driver's inputs and div2.
# Started from `op` (fcpll::isf_op at band and vc), the ring in its start
# pattern. Writes <name>.txt with `saves`.
proc fcpll::ripple_tran {dir name band vc op trim ldo include amp fm tstop loads saves} {
    set L [list "* ripple bench: $name, band $band" {*}[isf_header $dir]]
    if {$include ne ""} { lappend L ".include $include" }
    set src [expr {$amp > 0 ? "DC {vdd} SIN({vdd} $amp $fm 0 0 0)" : "DC {vdd}"}]
    lappend L "Vdd vdds 0 $src" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}" "Ven en vdd 0"
    lappend L {*}[ripple_regulator $trim $ldo]
    lappend L {*}[ripple_pins [isf_ring "" $band "" $vc lpf $loads]]
    set ic [isf_ic $op "" [dict get $op vreg]]
    dict for {node value} $op {
        if {[regexp {^(xbias|xladder|xldo)\.|^(iref|vref|vpre|vlo|vhi|ibias_cp|ibias_ota)$} $node]} {
            append ic " v($node)=$value"
        }
    }
    lappend L $ic
    lappend L ".options method=trap reltol=1e-3 rshunt=1e12 klu" ".tran 1p $tstop 0 1.5p uic"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run" "rusage time" \
        "wrdata [file join $dir $name.txt] $saves" ".endc" ".end"
    isf_spice $dir $name $L
}

# The regulator alone with the ripple: bias, ladder at `trim` and `ldo` as in fcpll::ripple_tran,
# the running ring and bank stood in for by their mean current `iload` at `vload` and its slope
# `gload` against vreg (measured on the running ring), from the deck's operating point.
proc fcpll::ripple_reg_tran {dir name trim ldo include amp fm tstop vload iload gload} {
    set L [list "* ripple bench: $name, the regulator on the ring's running load" {*}[isf_header $dir]]
    if {$include ne ""} { lappend L ".include $include" }
    lappend L "Vdd vdds 0 DC {vdd} SIN({vdd} $amp $fm 0 0 0)" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}" "Ven en vdd 0"
    lappend L {*}[ripple_regulator $trim $ldo]
    lappend L "Bload vreg 0 I = $iload + $gload * (v(vreg) - $vload)" "Cw_vreg vreg 0 {cwire*cfac}"
    lappend L ".options method=trap reltol=1e-4 rshunt=1e12" ".tran 0.1n $tstop 0 0.2n"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run" "rusage time" \
        "wrdata [file join $dir $name.txt] v(vreg) v(vdd)" ".endc" ".end"
    isf_spice $dir $name $L
}
