# Ring impulse sensitivity and phase-noise estimate

namespace eval fcpll {
    variable isf_nodes {p0 p1 p2 p3 n0 n1 n2 n3}
    variable isf_cpu 0.0
}

# Deck header
proc fcpll::isf_header {dir} {
    if {[info exists ::env(SIGNOFF_HEADER)]} { return [fcpll::header $dir] }
    return [fcpll::header $dir {bias ladder ldo ring bandbank lpf outbuf div2}]
}

# Ring, bank and loads as in the IP
proc fcpll::isf_ring {tag band vreg vctrl hold loads} {
    variable isf_nodes
    set s $tag
    set L {}
    if {$vreg ne ""} {
        lappend L "Vreg$s vregs$s 0 $vreg" "Rreg$s vregs$s vreg$s 0.1"
    }
    # ammeter for the ring's power
    lappend L "Vmr$s vreg$s vrr$s 0"
    if {$hold eq "lpf"} {
        # Hold vctrl stiff for the first 0.4 ns, while the ring's start couples into it.
        lappend L "Vc$s vcs$s 0 $vctrl" "xlpf$s vctrl$s 0 lpf"
        lappend L "Bh$s vcs$s vctrl$s i = (v(vcs$s) - v(vctrl$s)) * pwl(time, 0, 1e-2, 0.4e-9, 1e-2, 0.5e-9, 1e-5, 1, 1e-5)"
    } else {
        lappend L "Vc$s vctrl$s 0 $vctrl"
    }
    foreach b {4 3 2 1 0} {
        lappend L "Vb$b$s b$b$s 0 [expr {(($band >> $b) & 1) ? {{vdd}} : 0}]"
    }
    set n [lmap x $isf_nodes { string cat $x $s }]
    lappend L "xring$s vctrl$s vrr$s en $n 0 ring"
    lappend L "xbank$s $n b4$s b3$s b2$s b1$s b0$s vrr$s 0 bandbank"
    foreach x $n { lappend L "Cw_$x $x 0 {cwire*cfac}" }
    lappend L "Cw_vctrl$s vctrl$s 0 {cwire*cfac}" "Cw_vreg$s vreg$s 0 {cwire*cfac}"
    if {$loads eq "0"} { return $L }

    # output and dummy buffers
    foreach x $isf_nodes {
        if {$loads eq "pre"} {
            lappend L "xob_$x$s $x$s x_$x$s vreg$s 0 outbuf_pre"
            continue
        }
        set out [expr {$x in {p0 p2 n0 n2} ? "ck_$x$s" : "dmy_$x$s"}]
        lappend L "xob_$x$s $x$s $out vreg$s vdd 0 outbuf" "Cw_$out $out 0 {cwire*cfac}"
        if {[string match ck_* $out]} {
            lappend L "Nld${x}n$s ld_$x$s $out 0 0 nmos_rvt nfin=16 l=20n   \$ clock driver's input"
            lappend L "Nld${x}p$s ld_$x$s $out vdd vdd pmos_rvt nfin=16 l=20n" "Cw_ld_$x$s ld_$x$s 0 {cwire*cfac}"
        }
    }
    # divider tap and divn's clock input
    lappend L "xdiv2$s p0$s q$s qb$s vreg$s 0 div2"
    lappend L "Ndq${s}n qi$s q$s 0 0 nmos_rvt nfin=3 l=20n   \$ divn's clock input" "Ndq${s}p qi$s q$s vreg$s vreg$s pmos_rvt nfin=3 l=20n"
    foreach x {q qb qi} { lappend L "Cw_$x$s $x$s 0 {cwire*cfac}" }
    return $L
}

# Output buffer's pre-drivers alone
# The node-noise deck leaves out the bistable level restorer. With the ring's nodes held at a
# bias point its operating point failed with it (failure note "isf (impulse sensitivity run):
# no operating point for the node-noise deck").
proc fcpll::isf_outbuf_pre {} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set text [fcpll::slurp $::env(SIGNOFF_NETLIST)]
    } else {
        set text [fcpll::slurp [file join $fcpll::root blocks outbuf.sp]]
    }
    if {![regexp -nocase {\.subckt outbuf .*?\.ends} $text cell]} { error "no outbuf subcircuit" }
    set keep {}
    foreach l [split $cell \n] {
        if {[regexp -nocase {^(Cc|Rb|Ni1[pn]|Ni2[pn]|Cw_g|Cw_xb|Cw_x)\s} $l]} {
            lappend keep [regsub {\$.*} $l {}]
        }
    }
    if {[llength $keep] != 9} { error "outbuf: the pre-drivers' nine lines not found ([llength $keep])" }
    return [list ".subckt outbuf_pre in x vreg vss" {*}$keep ".ends outbuf_pre"]
}

# Ring netlist text
proc fcpll::ring_text {} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} { return [fcpll::slurp $::env(SIGNOFF_NETLIST)] }
    return [fcpll::slurp [file join $::fcpll::root blocks ring.sp]]
}

# Supply and enable
proc fcpll::isf_supply {} {
    return [list "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}" "Ven en 0 {vdd}"]
}

# Keep a run's log and CPU file
proc fcpll::keep_run {log newlog} {
    file rename -force $log $newlog
    set tf [file rootname $log].cpu
    if {[file exists $tf]} { file rename -force $tf [file rootname $newlog].cpu }
}

# CPU seconds of a bench's runs
proc fcpll::cpu_seconds {dirs} {
    set s 0.0
    foreach d $dirs {
        foreach tf [glob -nocomplain -directory $d *.cpu] {
            if {![regexp -line {^([0-9.]+) ([0-9.]+)$} [fcpll::slurp $tf] -> u y]} { error "garbled CPU file $tf" }
            set s [expr {$s + $u + $y}]
        }
    }
    return $s
}

# Run one deck and count its CPU
proc fcpll::isf_spice {dir name lines} {
    variable isf_cpu
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    fcpll::write $deck [join $lines \n]
    set isf_cpu [expr {$isf_cpu + [timed_spice $deck $log]}]
    set bad [fcpll::log_problems $log]
    if {$bad ne ""} { error "ngspice failed on $deck (see $log): $bad" }
    return $log
}

# Bias, ladder and regulator
proc fcpll::isf_regulator {} {
    set L [list "Vt2 trim2 0 {vdd}" "Vt1 trim1 0 0" "Vt0 trim0 0 0"]
    lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias"
    lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
    lappend L "xldo vref vreg ibias_ota en vdd 0 ldo"
    lappend L "Nrcp ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n   \$ the pump's bias diode"
    foreach net {iref vref vpre vlo vhi ibias_cp ibias_ota} { lappend L "Cw_$net $net 0 {cwire*cfac}" }
    return $L
}

# Regulator operating point under the ring
proc fcpll::isf_op {dir band vctrl} {
    set L [list "* isf: regulator and ring operating point, band $band" {*}[isf_header $dir]]
    lappend L {*}[isf_supply]
    lappend L {*}[isf_regulator]
    lappend L {*}[isf_ring "" $band "" $vctrl lpf 0]
    # Skip gmin stepping first. At tt it failed at band 9 and 16 before source stepping found
    # the point (20.8 s of CPU at band 9), while source stepping alone found the same point to
    # 1e-8 V in 0.2 s.
    if {[catch {isf_spice $dir op_b$band [list {*}$L ".option gminsteps=0" {*}[fcpll::op_end]]} log]} {
        fcpll::keep_run [file join $dir op_b$band.log] [file join $dir op_b${band}_g0.log]
        set log [isf_spice $dir op_b$band [list {*}$L {*}[fcpll::op_end]]]
    }
    set out [dict create]
    foreach e [fcpll::op_nodes $log] {
        lassign [split $e =] node value
        dict set out $node $value
    }
    if {![dict exists $out vreg]} { error "no vreg in $log" }
    return $out
}

# Operating point, or another band's
# Band 0 at ff_cold has none. Another band's point at the same vctrl holds the same ring and
# regulator nodes, and the bank's nodes settle in the first cycles, before any reading.
proc fcpll::isf_op_or {dir band vctrl other} {
    if {[catch {isf_op $dir $band $vctrl} op]} {
        puts "isf: band $band has no operating point of its own; its runs start from another band's"
        return $other
    }
    return $op
}

# Start state from the operating point
proc fcpll::isf_ic {op tag vreg} {
    set ic {}
    dict for {node value} $op {
        if {[regexp {^(xring|xbank|xlpf)\.(.*)$} $node -> inst rest]} {
            lappend ic "v($inst$tag.$rest)=$value"
        } elseif {$node eq "vctrl"} {
            lappend ic "v(vctrl$tag)=$value"
        }
    }
    foreach {x level} {p0 0 p2 0 n1 0 n3 0 p1 1 p3 1 n0 1 n2 1} {
        lappend ic "v($x$tag)=[expr {$level ? $vreg : 0}]"
    }
    # Set the forced supply too. From 0 V the fixed head's 8 us filter would carry vreg's rise
    # onto its gate and hold the head off for the whole run.
    lappend ic "v(vreg$tag)=$vreg" "v(vrr$tag)=$vreg"
    return ".ic [join $ic { }]"
}

# Largest time step
proc fcpll::isf_step {f steps} {
    return [format %.4gp [expr {1e12 / ($f * $steps)}]]
}

# Run measure/isf.py
proc fcpll::isf_py {args} {
    if {[catch {exec python3 [file join $fcpll::root measure isf.py] {*}$args 2>@1} out]} {
        error "measure/isf.py $args: $out"
    }
    return $out
}

# Frequency of each band
proc fcpll::isf_freqs {dir bands vctrl vreg ops tag {tmax 1.5p}} {
    set L [list "* isf: frequency of bands $bands" {*}[isf_header $dir] {*}[isf_supply]]
    set saves {}
    foreach b $bands {
        lappend L {*}[isf_ring _$b $b $vreg $vctrl lpf 1] [isf_ic [dict get $ops $b] _$b $vreg]
        lappend saves "v(p0_$b)-v(n0_$b)"
    }
    set out [file join $dir freq_$tag.txt]
    lappend L ".options method=trap reltol=1e-3 rshunt=1e12 klu" ".tran 1.5p 1.8n 0 $tmax uic"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run" "wrdata $out [join $saves { }]" "rusage all" ".endc" ".end"
    isf_spice $dir freq_$tag $L
    set res [dict create]
    foreach line [split [isf_py --freqs $out 0.7e-9] \n] {
        if {[regexp {^v\(p0_(\d+)\)-v\(n0_\d+\) = (\S+)$} $line -> b f]} { dict set res $b $f }
    }
    foreach b $bands {
        if {![dict exists $res $b]} { error "no frequency for band $b in $out" }
    }
    return $res
}

# Band nearest a target frequency
proc fcpll::isf_band {dir vctrl vreg target opsvar} {
    upvar $opsvar ops
    set a 8
    set b 24
    foreach k [list $a $b] { if {![dict exists $ops $k]} { dict set ops $k [isf_op $dir $k $vctrl] } }
    set f [isf_freqs $dir [list $a $b] $vctrl $vreg $ops search]
    set ta [expr {1.0 / [dict get $f $a]}]
    set tb [expr {1.0 / [dict get $f $b]}]
    set k [expr {max(0, min(31, round($a + ($b - $a) * (1.0 / $target - $ta) / ($tb - $ta))))}]
    set best {}
    set side 0
    for {set runs 0} {$runs < 4} {incr runs} {
        if {![dict exists $ops $k]} { dict set ops $k [isf_op $dir $k $vctrl] }
        set fk [dict get [isf_freqs $dir $k $vctrl $vreg $ops band$k] $k]
        puts "isf: band $k runs at [format %.4f [expr {$fk / 1e9}]] GHz"
        if {$best eq {} || abs($fk - $target) < abs([lindex $best 1] - $target)} { set best [list $k $fk] }
        # step towards the target
        set towards [expr {$fk > $target ? 1 : -1}]
        if {$side && $towards != $side} { break }
        set side $towards
        set k [expr {$k + $towards}]
        if {$k < 0 || $k > 31} { break }
    }
    return $best
}

# Kick source
# The reference run keeps the source at scale 0, so that its breakpoints give every run the
# same time steps up to the first kick.
proc fcpll::isf_kicks {node times charge scale} {
    set amp [expr {$scale * $charge / 3e-12}]
    set pts {0 0}
    foreach t $times {
        foreach dt {-2e-12 -1e-12 1e-12 2e-12} v [list 0 $amp $amp 0] {
            lappend pts [format %.6e [expr {$t + $dt}]] [format %.6e $v]
        }
    }
    return "Ikick 0 $node pwl([join $pts { }])"
}

# Kicked or reference ring run
proc fcpll::isf_tran {dir name band vreg vctrl op times charge scale tstep tstop saves} {
    set L [list "* isf: $name, band $band" {*}[isf_header $dir] {*}[isf_supply]]
    lappend L {*}[isf_ring "" $band $vreg $vctrl lpf 1] [isf_ic $op "" $vreg]
    lappend L [isf_kicks p0 $times $charge $scale]
    # KLU gave the same edges as the default solver to 1e-16 s (ss_hot, reference run).
    lappend L ".options method=trap reltol=1e-3 rshunt=1e12 klu" ".tran $tstep $tstop 0 $tstep uic"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run"
    lappend L "wrdata [file join $dir $name.txt] [join $saves { }]" "rusage all" ".endc" ".end"
    isf_spice $dir $name $L
}

# Node noise and capacitance at bias points
proc fcpll::isf_noise {dir band vreg vctrl points} {
    variable isf_nodes
    set L [list "* isf: node noise at [llength $points] bias points, band $band" {*}[isf_header $dir] {*}[isf_supply]]
    lappend L {*}[isf_outbuf_pre] {*}[isf_ring "" $band $vreg $vctrl src pre]
    set first [lindex $points 0]
    foreach n $isf_nodes v [lrange $first 2 9] {
        lappend L "Vf_$n $n 0 dc $v[expr {$n eq "p0" ? " ac 1" : ""}]"
    }
    lappend L "Hsense sense 0 Vf_p0 1"
    # Hold the top rail for AC, so the nodes' noise is the stages' own. The heads' noise is
    # counted as frequency modulation through df/dI instead (headnoise.tcl).
    if {![regexp -nocase {\mvtop\M} [ring_text]]} { error "the ring has no top rail vtop" }
    lappend L "Cvtop_hold xring.vtop 0 1"
    set head $L
    set L {}
    lappend L ".options klu=0" ".control" "set wr_singlescale" "set wr_vecnames" "set sqrnoise"
    set k 0
    set cfile [file join $dir cnode.txt]
    lappend L "echo \"# k c_node_f\" > $cfile"
    foreach p $points {
        foreach n $isf_nodes v [lrange $p 2 9] { lappend L "alter Vf_$n dc = $v" }
        # Note that each noise analysis makes two plots, the spectrum first.
        lappend L "noise v(sense) Vf_p0 dec 5 1k 10g" "wrdata [file join $dir noise_$k.txt] noise[expr {2 * $k + 1}].onoise_spectrum"
        lappend L "ac lin 1 100meg 100meg" "let cn = -imag(i(Vf_p0)) / (2 * pi * 100e6)"
        lappend L "echo \"$k \$&cn\" >> $cfile"
        incr k
    }
    lappend L "rusage all" ".endc" ".end"
    # Try shunts of 1e-9, 1e-8, then 1e-10 S, because Newton can meet a singular matrix at the
    # ring's internal device nodes. Each is far below a node's own conductance (about 1e-3 S at
    # p0). The order and the gmin stepping kept here are described in the testbench notes,
    # section "Ring impulse sensitivity".
    set k 0
    foreach rs {1e9 1e8 1e10} {
        if {![catch {isf_spice $dir noise [list {*}$head ".option rshunt=$rs" {*}$L]} err]} { return $err }
        fcpll::keep_run [file join $dir noise.log] [file join $dir noise_try$k.log]
        incr k
    }
    error $err
}

# Whole impulse sensitivity run
proc fcpll::isf_run {dir args} {
    variable isf_cpu 0.0
    set o [dict create band {} vctrl 0.35 kicks 20 spacing 6 charges {0.005 0.01} \
        points 8 steps 200 target 4e9 ops {}]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { error "isf_run: unknown option -$k" }
        dict set o $k $v
    }
    dict with o {}
    # Keep kicks 5 cycles apart at least, because measure/isf.py reads a kick's phase from 3
    # edges before it and 3 edges from its second edge after it.
    if {$kicks < 20 || $spacing < 5 || [llength $charges] != 2} {
        error "isf_run: needs at least 20 kicks, 5 cycles apart, and two charges"
    }
    file mkdir $dir
    foreach old [glob -nocomplain -directory $dir *.txt] { file delete $old }
    set vdd [fcpll::param vdd]

    # vreg under band 16
    if {![dict exists $ops 16]} { dict set ops 16 [isf_op $dir 16 $vctrl] }
    set vreg [dict get $ops 16 vreg]
    puts "isf: vreg = $vreg V from the regulator's operating point"

    # choose the band
    if {$band eq {}} {
        lassign [isf_band $dir $vctrl $vreg $target ops] band f
    } else {
        if {![dict exists $ops $band]} { dict set ops $band [isf_op_or $dir $band $vctrl [dict get $ops 16]] }
        set f [dict get [isf_freqs $dir $band $vctrl $vreg $ops band$band] $band]
    }
    set op [dict get $ops $band]

    # place the kicks across the cycle
    set T [expr {1.0 / $f}]
    set times {}
    for {set k 0} {$k < $kicks} {incr k} {
        lappend times [expr {0.5e-9 + 4 * $T + $k * $spacing * $T + ($k + 0.5) / $kicks * $T}]
    }
    set tstop [format %.6e [expr {[lindex $times end] + 6 * $T}]]
    set tstep [isf_step $f $steps]

    # run the unkicked reference
    set ring {v(p0) v(p1) v(p2) v(p3) v(n0) v(n1) v(n2) v(n3)}
    isf_tran $dir isf_ref $band $vreg $vctrl $op $times 0 0 $tstep $tstop \
        [list v(p0)-v(n0) {*}$ring i(vmr) v(vrr)]

    # read node noise at bias points
    set bias [split [isf_py --points $dir $points] \n]
    isf_noise $dir $band $vreg $vctrl $bias
    if {![regexp {q_max_c = (\S+)} [isf_py --qmax $dir] -> qmax]} { error "no q_max in $dir" }

    # run the two kick sizes
    foreach frac $charges tag {q1 q2} {
        set q [expr {$frac * $qmax}]
        set out [open [file join $dir isf_${tag}_kicks.txt] w]
        puts $out "# kick time (s), charge (C): [expr {100 * $frac}] % of q_max"
        foreach t $times { puts $out [format "%.12e %.6e" $t $q] }
        close $out
        isf_tran $dir isf_$tag $band $vreg $vctrl $op $times $q 1 $tstep $tstop v(p0)-v(n0)
    }

    # collect the figures
    fcpll::write [file join $dir isf_params.txt] "nodes = 8\nvdd = $vdd\nwhite_lo_hz = 1e8\nwhite_hi_hz = 1e9"
    set res [dict create band $band vreg_v $vreg vctrl_v $vctrl steps $steps]
    foreach line [split [isf_py $dir] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set res $k $v }
    }
    dict set res isf_cost_core_min [format %.3f [expr {$isf_cpu / 60.0}]]
    foreach k {gamma_rms gamma_dc gamma_dc_ratio isf_charge_agreement_pct q_max_c f0_hz power_w
               in2_per_hz flicker_corner_hz l_1mhz_dbc_hz vco_fom_estimate_db} {
        if {![dict exists $res $k] || ![string is double -strict [dict get $res $k]]} {
            error "isf_run: no figure $k"
        }
    }
    return $res
}
