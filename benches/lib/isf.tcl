# Ring impulse sensitivity and phase-noise estimate

namespace eval fcpll {
    variable isf_nodes {p0 p1 p2 p3 n0 n1 n2 n3}
    variable isf_cpu 0.0
}

# Header lines: signoff's, or by hand the corner's models and the cells used here.
proc fcpll::isf_header {dir} {
    if {[info exists ::env(SIGNOFF_HEADER)]} { return [fcpll::header $dir] }
    return [fcpll::header $dir {bias ladder ldo ring bandbank lpf outbuf div2}]
}

# The ring, its bank and its loads as they sit in the IP; `tag` suffixes every net so that
# several copies share a deck.
#   vreg:   "" for the regulator's own output net vreg, else a value forced through 0.1 ohm
#   hold:   "lpf" (vctrl from a source through 100 kohm into the loop filter) or "src" (a
#           noiseless source on vctrl: the noise deck, whose filter noise the model counts)
#   loads:  1 for the eight output buffers, clock-driver inputs and the divider tap; "pre"
#           for the divider tap and the buffers' pre-drivers alone (fcpll::isf_outbuf_pre)
proc fcpll::isf_ring {tag band vreg vctrl hold loads} {
    variable isf_nodes
    set s $tag
    set L {}
    if {$vreg ne ""} {
        lappend L "Vreg$s vregs$s 0 $vreg" "Rreg$s vregs$s vreg$s 0.1"
    }
    # ring and bank draw through an ammeter: their power alone
    lappend L "Vmr$s vreg$s vrr$s 0"
    if {$hold eq "lpf"} {
        # stiff for the first 0.4 ns, while the ring's start couples into vctrl, then 100 kohm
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

    # output buffers: ck0 = p0, ck90 = p2, ck180 = n0, ck270 = n2, dummies elsewhere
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
    # divider tap on p0; divn's clock input (3 + 3 fins) on q
    lappend L "xdiv2$s p0$s q$s qb$s vreg$s 0 div2"
    lappend L "Ndq${s}n qi$s q$s 0 0 nmos_rvt nfin=3 l=20n   \$ divn's clock input" "Ndq${s}p qi$s q$s vreg$s vreg$s pmos_rvt nfin=3 l=20n"
    foreach x {q qb qi} { lappend L "Cw_$x$s $x$s 0 {cwire*cfac}" }
    return $L
}

# The output buffer's pre-drivers on vreg, its own lines (coupling capacitor, bias resistor,
# the first two inverters and their wire loads) from its netlist: what a ring node drives
# through the buffer's coupling capacitor. The level restorer on VDD that follows is left out of
# the node-noise deck only: it is bistable, and with the ring's nodes held at a bias point the
# deck's operating point failed with it (doc/failures/isf-noise-operating-point.md); it sits
# two inverting stages behind the ring node.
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

# The ring's text ($SIGNOFF_NETLIST or blocks/ring.sp).
proc fcpll::ring_text {} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} { return [fcpll::slurp $::env(SIGNOFF_NETLIST)] }
    return [fcpll::slurp [file join $::fcpll::root blocks ring.sp]]
}

# Supplies common to every deck: VDD through 0.1 ohm with local decoupling, the enable.
proc fcpll::isf_supply {} {
    return [list "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}" "Ven en 0 {vdd}"]
}

# Rename a run's log and its CPU file (a failed first try kept beside its retry).
proc fcpll::keep_run {log newlog} {
    file rename -force $log $newlog
    set tf [file rootname $log].cpu
    if {[file exists $tf]} { file rename -force $tf [file rootname $newlog].cpu }
}

# CPU seconds of every run in `dirs` (the .cpu files of fcpll::timed_spice).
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

# Run one deck; add its CPU seconds to the total; raise an error when its log is not clean.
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

# Bias, ladder (trim 3'b100) and regulator with the pump's bias diode and their wire loads
proc fcpll::isf_regulator {} {
    set L [list "Vt2 trim2 0 {vdd}" "Vt1 trim1 0 0" "Vt0 trim0 0 0"]
    lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias"
    lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
    lappend L "xldo vref vreg ibias_ota en vdd 0 ldo"
    lappend L "Nrcp ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n   \$ the pump's bias diode"
    foreach net {iref vref vpre vlo vhi ibias_cp ibias_ota} { lappend L "Cw_$net $net 0 {cwire*cfac}" }
    return $L
}

# Operating point of the regulator (bias, ladder, default trim 3'b100, ldo) loaded by the ring
# and bank, enabled at their metastable point (they then draw about their running current).
# Returns the op's nodes as a dict.
proc fcpll::isf_op {dir band vctrl} {
    set L [list "* isf: regulator and ring operating point, band $band" {*}[isf_header $dir]]
    lappend L {*}[isf_supply]
    lappend L {*}[isf_regulator]
    lappend L {*}[isf_ring "" $band "" $vctrl lpf 0]
    # Gmin stepping skipped (gminsteps=0): at tt it failed at band 9 and 16 before source
    # stepping found the point (20.8 s of CPU at band 9); from source stepping alone the same
    # point to 1e-8 V in 0.2 s. Where that fails, the default sequence.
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

# The op of `band`, or where it has none (ff_cold, band 0: the ring's metastable point did not
# converge) the op `other` of another band at the same vctrl: the ring's own nodes and the
# regulator are the same there, only the bank's internal nodes start off and settle in the
# first cycles (the band scan reads from 0.7 ns; the kicked runs are read against their
# unkicked reference run).
proc fcpll::isf_op_or {dir band vctrl other} {
    if {[catch {isf_op $dir $band $vctrl} op]} {
        puts "isf: band $band has no operating point of its own; its runs start from another band's"
        return $other
    }
    return $op
}

# .ic entries of a transient from the op: ring and bank internals, the filter, and the ring's
# nodes in the pattern its enable clamp leaves (one edge pending at stage 0).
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
    # the forced supply too: from 0 V, a capacitor from a gate to vreg (the fixed head's filter,
    # 8 us) would carry vreg's rise onto that gate and hold the head off for the whole run
    lappend ic "v(vreg$tag)=$vreg" "v(vrr$tag)=$vreg"
    return ".ic [join $ic { }]"
}

# Largest time step for `steps` a cycle at frequency f, in the deck's notation.
proc fcpll::isf_step {f steps} {
    return [format %.4gp [expr {1e12 / ($f * $steps)}]]
}

# A figure of measure/isf.py's output (`name = value` lines), or an error.
proc fcpll::isf_py {args} {
    if {[catch {exec python3 [file join $fcpll::root measure isf.py] {*}$args 2>@1} out]} {
        error "measure/isf.py $args: $out"
    }
    return $out
}

# Frequency of each band of `bands` at the corner: one deck, one ring copy a band, measured
# from 0.7 ns to 1.8 ns, largest step `tmax`. Returns {band f ...}.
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

# The band nearest `target`: two bands measured, the period taken as linear in the code (the
# bank adds equal units), then the code nearest the target and its neighbours towards the
# target until the target lies between two measured bands (four runs at most). Returns {band f}.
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
        # a higher code is a slower band
        set towards [expr {$fk > $target ? 1 : -1}]
        if {$side && $towards != $side} { break }
        set side $towards
        set k [expr {$k + $towards}]
        if {$k < 0 || $k > 31} { break }
    }
    return $best
}

# The kick source: trapezoids of 1 ps edges and 2 ps top (charge = current x 3 ps), centred at
# each kick time; `scale` 0 keeps the source and its breakpoints in the reference run, so
# that every run takes the same time steps up to its first kick.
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

# The ring at `band` with the kick source, from the op's state: the reference run (scale 0)
# or a kicked one. Every run of a band is the same deck but for the kicks' size.
proc fcpll::isf_tran {dir name band vreg vctrl op times charge scale tstep tstop saves} {
    set L [list "* isf: $name, band $band" {*}[isf_header $dir] {*}[isf_supply]]
    lappend L {*}[isf_ring "" $band $vreg $vctrl lpf 1] [isf_ic $op "" $vreg]
    lappend L [isf_kicks p0 $times $charge $scale]
    # KLU: the same edges as the default solver to 1e-16 s (ss_hot, reference run)
    lappend L ".options method=trap reltol=1e-3 rshunt=1e12 klu" ".tran $tstep $tstop 0 $tstep uic"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run"
    lappend L "wrdata [file join $dir $name.txt] [join $saves { }]" "rusage all" ".endc" ".end"
    isf_spice $dir $name $L
}

# Node noise and capacitance at the bias points: the eight ring nodes held by sources at each
# point's voltages (the rest of the ring, its bank, the divider tap and the buffers'
# pre-drivers at their operating point there), vctrl on a noiseless source, the top rail held
# for AC. The short-circuit noise current of p0 is read through a
# current-controlled source; C is the imaginary part of p0's admittance at 100 MHz.
proc fcpll::isf_noise {dir band vreg vctrl points} {
    variable isf_nodes
    set L [list "* isf: node noise at [llength $points] bias points, band $band" {*}[isf_header $dir] {*}[isf_supply]]
    lappend L {*}[isf_outbuf_pre] {*}[isf_ring "" $band $vreg $vctrl src pre]
    set first [lindex $points 0]
    foreach n $isf_nodes v [lrange $first 2 9] {
        lappend L "Vf_$n $n 0 dc $v[expr {$n eq "p0" ? " ac 1" : ""}]"
    }
    lappend L "Hsense sense 0 Vf_p0 1"
    # Hold the top rail for AC (1 F, its DC left free): the heads' current is one noise shared
    # by every stage, counted as frequency modulation through df/dI (benches/lib/headnoise.tcl),
    # so the nodes' noise here is the stages' own.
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
        # each noise analysis makes two plots, the spectrum first
        lappend L "noise v(sense) Vf_p0 dec 5 1k 10g" "wrdata [file join $dir noise_$k.txt] noise[expr {2 * $k + 1}].onoise_spectrum"
        lappend L "ac lin 1 100meg 100meg" "let cn = -imag(i(Vf_p0)) / (2 * pi * 100e6)"
        lappend L "echo \"$k \$&cn\" >> $cfile"
        incr k
    }
    lappend L "rusage all" ".endc" ".end"
    # The point's operating point is found with a shunt of 1e-9 S on every node; where Newton
    # meets a singular matrix there (the ring's internal device nodes), with 1e-8 S, then
    # 1e-10 S: each is far below the nodes' own conductance (about 1e-3 S at p0). 1e-8 S comes
    # second: on the ring with P 580 / N 400 main pairs at ss_hot 1e-9 and 1e-10 S both failed
    # (43 and 63 s of CPU) where 1e-8 S found every point (17 s; 77a638d). Gmin
    # stepping skipped, as in fcpll::isf_op, saved about 29 s of wall time at tt, but at
    # ss_hot source stepping then failed after 59 s of CPU where dynamic gmin stepping finds
    # every point: not used. A failed try's log is kept as noise_try<k>.log.
    set k 0
    foreach rs {1e9 1e8 1e10} {
        if {![catch {isf_spice $dir noise [list {*}$head ".option rshunt=$rs" {*}$L]} err]} { return $err }
        fcpll::keep_run [file join $dir noise.log] [file join $dir noise_try$k.log]
        incr k
    }
    error $err
}

# The whole run at the signoff corner: regulator value, band, an unkicked reference run, node
# noise and capacitance at bias points across its last cycle, two kicked runs. Returns the
# figures as a dict; any failed run or missing figure is an error. Options, name value pairs:
#   -band     band code (default: the band nearest -target at -vctrl, measured here)
#   -vctrl    control voltage held through the loop filter (0.35)
#   -kicks    charge kicks a run (20)        -spacing  cycles between kicks (6)
#   -charges  the two kick charges as fractions of q_max ({0.005 0.01})
#   -points   bias points across a cycle for .noise (8)
#   -steps    time steps a cycle at most (200)
#   -target   frequency the band is chosen for (4e9)
#   -ops      operating points already found at -vctrl in `dir` by fcpll::isf_op, a dict band ->
#             nodes (the caller's; band 16's gives vreg), so that they are not found again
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
    # a kick's phase is read from 3 edges before it and 3 edges from its second edge after it
    # (measure/isf.py), all between its neighbours: 5 cycles apart at least
    if {$kicks < 20 || $spacing < 5 || [llength $charges] != 2} {
        error "isf_run: needs at least 20 kicks, 5 cycles apart, and two charges"
    }
    file mkdir $dir
    foreach old [glob -nocomplain -directory $dir *.txt] { file delete $old }
    set vdd [fcpll::param vdd]

    # regulator value, with the ring and bank at band 16 as its load
    if {![dict exists $ops 16]} { dict set ops 16 [isf_op $dir 16 $vctrl] }
    set vreg [dict get $ops 16 vreg]
    puts "isf: vreg = $vreg V from the regulator's operating point"

    # band
    if {$band eq {}} {
        lassign [isf_band $dir $vctrl $vreg $target ops] band f
    } else {
        if {![dict exists $ops $band]} { dict set ops $band [isf_op_or $dir $band $vctrl [dict get $ops 16]] }
        set f [dict get [isf_freqs $dir $band $vctrl $vreg $ops band$band] $band]
    }
    set op [dict get $ops $band]

    # kick times: the control hold ends at 0.5 ns; then four cycles, and one kick every
    # `spacing` cycles, each a further 1/kicks of a cycle along
    set T [expr {1.0 / $f}]
    set times {}
    for {set k 0} {$k < $kicks} {incr k} {
        lappend times [expr {0.5e-9 + 4 * $T + $k * $spacing * $T + ($k + 0.5) / $kicks * $T}]
    }
    set tstop [format %.6e [expr {[lindex $times end] + 6 * $T}]]
    set tstep [isf_step $f $steps]

    # unkicked reference run
    set ring {v(p0) v(p1) v(p2) v(p3) v(n0) v(n1) v(n2) v(n3)}
    isf_tran $dir isf_ref $band $vreg $vctrl $op $times 0 0 $tstep $tstop \
        [list v(p0)-v(n0) {*}$ring i(vmr) v(vrr)]

    # node noise and capacitance at bias points across the reference's last cycle
    set bias [split [isf_py --points $dir $points] \n]
    isf_noise $dir $band $vreg $vctrl $bias
    if {![regexp {q_max_c = (\S+)} [isf_py --qmax $dir] -> qmax]} { error "no q_max in $dir" }

    # kicked runs, one a charge size
    foreach frac $charges tag {q1 q2} {
        set q [expr {$frac * $qmax}]
        set out [open [file join $dir isf_${tag}_kicks.txt] w]
        puts $out "# kick time (s), charge (C): [expr {100 * $frac}] % of q_max"
        foreach t $times { puts $out [format "%.12e %.6e" $t $q] }
        close $out
        isf_tran $dir isf_$tag $band $vreg $vctrl $op $times $q 1 $tstep $tstop v(p0)-v(n0)
    }

    # figures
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
