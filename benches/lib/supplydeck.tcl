# Supply bench decks: ring copies for the lock point, the regulator's seeds, the whole IP's start

namespace eval fcpll {}

# Frequencies of ring copies at the corner: ring, bank, the eight buffers with the clock
# driver's inputs and the divider tap (fcpll::isf_ring), on a forced vreg, one copy for each
# {band vctrl} of `items`, each started from its band's operating point in `ops`. Returns a
# list of frequencies in the order of `items`. With `hold` 1 the fixed head's filtered gate
# and the bypass's delayed enables (ed, e1) are held at their start values for the first
# 0.5 ns (fcpll::supply_holds): a `uic` start kicks zhf about 3 mV up in its first
# picoseconds (the devices' charges start from zero), and behind its 8 us filter that kick
# stays for the whole run and runs the copy about 2.5 % slow at tt.
proc fcpll::supply_freqs {dir items vreg ops tag {hold 0}} {
    set L [list "* supply bench: ring copies, $tag" {*}[isf_header $dir] {*}[isf_supply]]
    set saves {}
    set k 0
    foreach item $items {
        lassign $item band vc
        # Start the fixed head's filtered gate at the operating point's Vsg on this vreg: the
        # filter (8 us) holds its start for the whole run, and the operating point's vreg can
        # differ from `vreg` (its regulator runs the default trim), which at ff_cold (trim 5,
        # 14 mV) ran the copies 12-15 % fast.
        set op [dict get $ops $band]
        set zhf [expr {$vreg - ([dict get $op vreg] - [dict get $op xring.xheads.zhf])}]
        set ic [isf_ic $op _$k $vreg]
        if {[regsub "v\\(xring_$k\\.xheads\\.zhf\\)=\\S+" $ic "v(xring_$k.xheads.zhf)=$zhf" ic] != 1} {
            error "no start value for the fixed head's gate in the ring's operating point"
        }
        lappend L {*}[isf_ring _$k $band $vreg $vc lpf 1] $ic
        if {$hold} {
            set hv [list "xring_$k.xheads.zhf" $zhf]
            foreach n {ed e1} {
                lappend hv "xring_$k.xheads.$n" [expr {$vreg - ([dict get $op vreg] - [dict get $op xring.xheads.$n])}]
            }
            lappend L {*}[supply_holds $hv 0.5e-9 h$k]
        }
        # vreg starts at its value: the ring's head filter (20 pF from its gate to vreg) would
        # carry a step of vreg onto the fixed head's gate and hold the head off for microseconds
        lappend L ".ic v(vreg_$k)=$vreg v(vrr_$k)=$vreg"
        lappend saves "v(p0_$k)-v(n0_$k)"
        incr k
    }
    set out [file join $dir freq_$tag.txt]
    lappend L ".options method=trap reltol=1e-3 rshunt=1e12 klu" ".tran 1.5p 1.8n 0 1.5p uic"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run" "wrdata $out [join $saves { }]" ".endc" ".end"
    isf_spice $dir freq_$tag $L
    set res [dict create]
    foreach line [split [isf_py --freqs $out 0.7e-9] \n] {
        if {[regexp {^v\(p0_(\d+)\)-v\(n0_\d+\) = (\S+)$} $line -> k f]} { dict set res $k $f }
    }
    set fs {}
    for {set k 0} {$k < [llength $items]} {incr k} {
        if {![dict exists $res $k]} { error "no frequency for copy $k ([lindex $items $k]) in $out" }
        lappend fs [dict get $res $k]
    }
    return $fs
}

# The regulator's rejection at 50 MHz for one ldo subcircuit `ldo` (a mismatch copy from
# `include`, or the nominal ldo): bias, ladder at `trim` and ldo on VDD through 0.1 ohm, loaded
# by the ring and bank enabled at their operating point (band, vctrl), the pump's bias diode on
# ibias_cp; an AC run from VDD to vreg. Returns {vreg_dc |vreg|/|vdd|}. The operating point
# is found by source stepping alone, else by ngspice's whole sequence; a failed run stops the bench.
# With `sweep` a file, the same deck then writes vreg/vdd and vref/vdd from 0.1 to 100 MHz to it
# (frequency, then the real and imaginary parts of each, 20 points a decade).
proc fcpll::supply_ldo_ac {dir name ldo include band vc trim {sweep {}}} {
    set L [list "* supply bench: regulator rejection, $name" {*}[isf_header $dir]]
    if {$include ne ""} { lappend L ".include $include" }
    lappend L "Vsup vdds 0 DC {vdd} AC 1" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}" "Ven en 0 {vdd}"
    foreach k {2 1 0} { lappend L "Vt$k trim$k 0 [expr {(($trim >> $k) & 1) ? {{vdd}} : 0}]" }
    lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias" \
        "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder" \
        "xldo vref vreg ibias_ota en vdd 0 $ldo" "Nrcp ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n"
    foreach net {iref vref vpre vlo vhi ibias_cp ibias_ota vreg} { lappend L "Cw_$net $net 0 {cwire*cfac}" }
    lappend L "Vc vctrl 0 $vc"
    foreach b {4 3 2 1 0} { lappend L "Vb$b b$b 0 [expr {(($band >> $b) & 1) ? {{vdd}} : 0}]" }
    lappend L "xring vctrl vreg en p0 p1 p2 p3 n0 n1 n2 n3 0 ring" \
        "xbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg 0 bandbank"
    set tail [list ".option rshunt=1e12" ".control" "op" "print v(vreg)" "ac lin 1 50e6 50e6" \
        "print vm(vreg)"]
    if {$sweep ne ""} { lappend tail "set wr_singlescale" "ac dec 20 1e5 1e8" "wrdata $sweep v(vreg) v(vref)" }
    lappend tail ".endc" ".end"
    set log [file join $dir $name.log]
    if {[catch {isf_spice $dir $name [list {*}$L ".option gminsteps=0" {*}$tail]}]} {
        keep_run $log [file join $dir ${name}_g0.log]
        isf_spice $dir $name [list {*}$L {*}$tail]
    }
    set text [slurp $log]
    if {![regexp -line {^v\(vreg\) = ([-+0-9.eE]+)} $text -> dc] || ![regexp -line {^vm\(vreg\) = ([-+0-9.eE]+)} $text -> gain]} {
        error "no vreg in $log"
    }
    return [list $dc $gain]
}

# The operating point that starts the whole IP (fcpll::dc_start's deck) with the top level
# read from `top` and the files of `includes` added, the loop parked (en_loop low) as in the
# open-loop runs, and `iload` amperes more drawn from vreg (the running load that the
# buffers and dividers, stood in for here, and the running ring add to the ring's metastable
# point). Returns .ic entries "node=value", the ring's nodes in its start pattern;
# fcpll::supply_ring_on says whether the point was found with the ring enabled (1) or disabled.
proc fcpll::supply_op {dir top includes band trim v {iload 0}} {
    set L [list "* supply bench: operating point for the start of a whole-IP run"]
    lappend L ".subckt div2 clk q qb vreg vss" "Rq q vss 1k" "Rqb qb vss 1k" ".ends div2"
    lappend L ".subckt divn clk m1 m0 rstb out vreg vdd vss" "Rout out vss 1k" ".ends divn"
    lappend L ".subckt outbuf in out vreg vdd vss" "Rout out vss 1k" ".ends outbuf"
    lappend L ".subckt pfd ref fb up upb dn dnb inwin en vdd vss" "Ru up vss 1k" "Rub upb vdd 1k" \
        "Rd dn vss 1k" "Rdb dnb vdd 1k" "Ri inwin vss 1k" ".ends pfd"
    lappend L {*}[header $dir]
    foreach f $includes { lappend L ".include $f" }
    lappend L ".include $top"
    lappend L "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1"
    lappend L "xtop ref en_reg en_ring en_loop preset rstb m1 m0 b4 b3 b2 b1 b0 trim2 trim1 trim0 ck0 ck90 ck180 ck270 fb inwin vc_lo vc_hi vctrl vreg vdd 0 fcpll"
    set head $L
    set deck [file join $dir opstart.sp]
    set log [file join $dir opstart.log]
    # the ring enabled at its metastable point (it then draws about its running current); where
    # that point does not converge, the ring disabled
    set ok 0
    foreach ring_on {1 0} {
        set ctl [dict create ref 0 en_reg 1 en_ring $ring_on en_loop 0 preset 0 rstb 0 m1 0 m0 0 \
            trim2 [expr {($trim >> 2) & 1}] trim1 [expr {($trim >> 1) & 1}] trim0 [expr {$trim & 1}]]
        foreach b {4 3 2 1 0} { dict set ctl b$b [expr {($band >> $b) & 1}] }
        set D $head
        dict for {pin bit} $ctl { lappend D "V$pin $pin 0 [expr {$bit ? {{vdd}} : 0}]" }
        lappend D "Vvc vctrl 0 $v"
        if {$iload != 0} { lappend D "Iload vreg 0 DC $iload" }
        lappend D {*}[op_end]
        write $deck [join $D \n]
        if {[ngspice_ok $deck $log]} { set ok 1; break }
        if {$ring_on} {
            keep_log $log
            puts stderr "supply: no operating point with the ring enabled; the ring starts from its clamp"
        }
    }
    if {!$ok} { check_log $deck $log }
    variable supply_ring_on $ring_on
    set out {}
    set vreg {}
    foreach e [op_nodes $log] {
        lassign [split $e =] node value
        if {[regexp {^xtop\.(xdiv2|xdivn|xob|xpfd|d2q|dmy)|^(fb|ck0|ck90|ck180|ck270|vdds|inwin)$} $node]} { continue }
        if {$node eq "vreg"} { set vreg $value }
        lappend out $e
    }
    if {$vreg eq {} || [llength $out] < 50} { puts stderr "supply: the operating point gave [llength $out] nodes"; exit 3 }
    lappend out {*}[pfd_cleared $dir xtop.]
    foreach {node level} {p0 0 p2 0 n1 0 n3 0 p1 1 p3 1 n0 1 n2 1} {
        set out [lsearch -all -inline -not -glob $out "xtop.$node=*"]
        lappend out "xtop.$node=[expr {$level ? $vreg : 0}]"
    }
    return $out
}

# The band nearest `target` at `vctrl` on ring copies (fcpll::supply_freqs): bands 8 and 24,
# the period taken as linear in the code, then the code nearest the target and its neighbours
# toward the target until the target lies between two measured bands (four runs at most).
# Returns {band f}; `opsvar` names the dict of operating points by band, filled as needed.
proc fcpll::supply_band {dir vctrl vreg target opsvar {hold 0}} {
    upvar $opsvar ops
    set a 8
    set b 24
    foreach k [list $a $b] { if {![dict exists $ops $k]} { dict set ops $k [isf_op $dir $k $vctrl] } }
    lassign [supply_freqs $dir [list [list $a $vctrl] [list $b $vctrl]] $vreg $ops search $hold] fa fb
    set k [expr {max(0, min(31, round($a + ($b - $a) * (1.0 / $target - 1.0 / $fa) / (1.0 / $fb - 1.0 / $fa))))}]
    set best {}
    set side 0
    for {set runs 0} {$runs < 4} {incr runs} {
        if {![dict exists $ops $k]} { dict set ops $k [isf_op $dir $k $vctrl] }
        set fk [lindex [supply_freqs $dir [list [list $k $vctrl]] $vreg $ops band$k $hold] 0]
        puts stderr "band $k runs at [format %.4f [expr {$fk / 1e9}]] GHz"
        if {$best eq {} || abs($fk - $target) < abs([lindex $best 1] - $target)} { set best [list $k $fk] }
        # a higher code is a slower band
        set towards [expr {$fk > $target ? 1 : -1}]
        if {$side && $towards != $side} { break }
        set side $towards
        set k [expr {$k + $towards}]
        if {$k < 0 || $k > 31} { break }
    }
    return $best
}

# The top level's text with a 0 V source (Vam) between the regulator's output and the vreg
# net, so that a run can read the current that the ring, bank, buffers and dividers draw
# from the regulator (the regulator's own 1 nF stays on its side).
proc fcpll::supply_ammeter {text} {
    if {[regsub -line {^(xldo\s+\S+\s+)vreg(\s.*)$} $text "\\1vreg_ldo\\2\nVam vreg_ldo vreg 0" text] != 1} {
        error "no regulator instance in the top level for the load ammeter"
    }
    return $text
}

# The load current through Vam at an operating point (its .op log).
proc fcpll::supply_op_load {log} {
    if {![regexp -line {^\s*v\.xtop\.vam#branch\s+([-+0-9.eE]+)\s*$} [slurp $log] -> i]} {
        error "no load current (Vam) in $log"
    }
    return $i
}

# The band bank alone with its plates running: each ring node driven by `pwl` (a dict of node
# to its one-period PWL, repeated), the bits at `band` through the bank's own bit buffers, on
# an ideal vreg. The off plates' weak pull-ups take tens of nanoseconds to settle, and a copy
# of the bank costs about a seventh of the whole IP a nanosecond, so they settle here and
# the whole-IP run starts with them in place. Returns the run's wrdata file.
proc fcpll::supply_plates {dir band vreg pwl tstop} {
    set L [list "* supply bench: the band bank's plates on the running ring waveform" {*}[header $dir {bandbank}]]
    foreach node {p0 p1 p2 p3 n0 n1 n2 n3} {
        lappend L "Vn_$node $node 0 [dict get $pwl $node]"
    }
    foreach b {4 3 2 1 0} { lappend L "Vb$b b$b 0 [expr {(($band >> $b) & 1) ? {{vdd}} : 0}]" }
    lappend L "Vreg vreg 0 $vreg"
    lappend L "xbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg 0 bandbank"
    set saves {}
    foreach node {p0 p1 p2 p3 n0 n1 n2 n3} {
        lappend saves "v($node)"
        foreach bit {0 1 2 3 4} { lappend saves "v(xbank.m$bit$node)" }
    }
    set out [file join $dir plates.txt]
    lappend L ".options method=trap reltol=1e-3" ".tran 2p $tstop 0 5p"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" "run" "rusage time" \
        "wrdata $out [join $saves { }]" ".endc" ".end"
    set deck [file join $dir plates.sp]
    write $deck [join $L \n]
    ngspice $deck [file join $dir plates.log]
    return $out
}

# Holds for the start of a run: for each {node value} of `nv` (value a number or an
# expression), a conductance that pulls the node to its value until `t_off` and is ramped off
# over the next 0.1 ns. A `uic` start kicks every node in its first picoseconds (the devices'
# charges start from zero); a node behind a long time constant (a filter, the regulator's
# 1 nF, a bank plate) would keep that kick for tens of nanoseconds or more, a node that is
# held lets it go into the hold. The conductance is 1 S, 100 S on vreg (1 nF).
proc fcpll::supply_holds {nv t_off tag} {
    set L {}
    set k 0
    foreach {node value} $nv {
        set g [expr {$node eq "vreg" ? 100 : 1}]
        set t1 [expr {$t_off + 0.1e-9}]
        lappend L "B${tag}_$k 0 $node i = ($value - v($node)) * pwl(time, 0, $g, $t_off, $g, $t1, 0, 1, 0)"
        incr k
    }
    return $L
}
