#!/usr/bin/env tclsh
# Loop bench

source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib loopdeck.tcl]
source [file join [file dirname [info script]] lib topdeck.tcl]

# `tclsh benches/loop.tcl window-end V` (make window-ends): the loop locked near vctrl = V instead
# (below, "window-end mode"); it works in its own folder.
set window_end {}
if {[lindex $argv 0] eq "window-end"} {
    set window_end [lindex $argv 1]
    if {![string is double -strict $window_end]} { puts stderr "loop bench: window-end needs a vctrl"; exit 2 }
    set dir [fcpll::workdir window_end_[string map {. {}} $window_end]]
} else {
    set dir [fcpll::workdir loop]
}
set vdd [fcpll::param vdd]
set fref 250e6
set vpre 0.35
set t_all [clock milliseconds]

proc figure {name value} { puts [format "%s = %.6g" $name $value] }

# Run a python measure module; return its figures as a dict.
proc measure {args} {
    set rc [catch {exec python3 -m {*}$args 2>@1} out]
    if {$rc} { puts stderr "measure failed: $out"; exit 4 }
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> k v]} { dict set d $k $v }
    }
    return $d
}
cd $fcpll::root

# ---- regulator trim: the code whose vref lies nearest 0.55 V ----------------------------
lassign [fcpll::trim_for $dir 0.55] trim vref
figure trim_code $trim
figure vref_v $vref

# ---- oscillator on transistors -------------------------------------------------------
# The whole-IP runs (oscillator and in-lock) use the KLU solver and a relative tolerance of
# 1e-3 (1e-4 before). On the decks of the clean-clone CI of b12f252 at tt, run again by hand
# (schematic): the six-level oscillator run of band 3 gave the same frequencies to eight digits
# with KLU, and with 1e-3 as well they moved by at most 0.004 %, with 8 % fewer Newton
# iterations (the time step sits at the 1.5 ps cap either way; a 3 ps cap stopped at 0.12 ns);
# the N = 18 in-lock run, cut to 6.3 cycles, kept its count, sign and power (3.2771 mW) and
# its last error (27.39 against 27.41 ps).
set whole_opts [dict create reltol 1e-3 klu 1]
# The whole IP's largest step: 2.5 ps at the slow and typical processes, 1.5 ps at the fast
# one. The step sits at its cap throughout these runs, so their cost goes as 1/cap. At tt the
# oscillator run of band 1 at two levels gave frequencies within 0.02 % at 2.0 ps and 0.04 % at
# 2.5 ps of the 1.5 ps run, in 80 % and 64 % of its CPU (doc/failures/loop-settle-cost.md,
# sixth round); at ff_cold the ring's start stopped at a 2 ps cap ("timestep too small" at
# vdd), so the fast process keeps 1.5 ps. A run that stops at its cap is made again at 1.5 ps
# (the oscillator runs then at 1 ps), and each failed log is kept and counted.
if {[string tolower [fcpll::param process]] eq "ff"} {
    set whole_tmax 1.5e-12
} else {
    set whole_tmax 2.5e-12
}
dict set whole_opts tmax $whole_tmax
figure whole_tmax_ps [expr {$whole_tmax * 1e12}]
# Run a whole-IP deck (written by `make`, a command prefix given the largest step); where its
# log is not clean, keep it as <log>_<ps>ps.log and run the deck again at the next step of
# `caps`. Returns the step that ran.
proc whole_run {make deck log caps} {
    foreach cap $caps {
        fcpll::write $deck [{*}$make $cap]
        if {[fcpll::ngspice_ok $deck $log]} { return $cap }
        if {$cap == [lindex $caps end]} { fcpll::check_log $deck $log }
        file rename -force $log [file rootname $log]_[string map {. p} [format %g [expr {$cap * 1e12}]]]ps.log
    }
}
# the steps a whole-IP run tries: the corner's cap, then 1.5 ps, then (oscillator runs) 1 ps
proc whole_caps {last} {
    global whole_tmax
    set caps [list $whole_tmax]
    foreach c [list 1.5e-12 $last] { if {$c < [lindex $caps end]} { lappend caps $c } }
    return $caps
}
# Each level's dwell: the frequency is read from 0.4 ns after the level's start to 0.05 ns
# before its end, and that window must hold three rising edges of ck0 from any start phase
# (3.3 periods of the slowest frequency expected); the first level dwells at least 1.6 ns (the
# run's start), the others at least 1.4 ns. Against the 2.0 ns dwells before (the runs of the
# clean-clone CI of b12f252, schematic, read over windows of these lengths), the first level
# moved by at most 0.09 % and the later ones by at most 0.03 %. (A 1.2 ns dwell left two
# edges in a window at 3.86 GHz.)
proc osc_dwell {band first} {
    global fcache fhint
    if {[info exists fhint($band)]} {
        # window-end mode: the lowest frequency expected on the curve, from f at the window's end
        set f $fhint($band)
    } elseif {[info exists fcache($band)]} {
        # a curve about a measured band: its lowest level runs about 7 % below f(vpre)
        set f [expr {0.85 * $fcache($band)}]
    } elseif {[info exists fcache(0)] && [info exists fcache(31)]} {
        # a probe: the period is close to linear in the code
        set p [expr {1.0 / $fcache(0) + $band / 31.0 * (1.0 / $fcache(31) - 1.0 / $fcache(0))}]
        set f [expr {0.9 / $p}]
    } elseif {$band >= 24} {
        # band 31 before any is measured: near 1.1 GHz at ss_hot
        return 3.4e-9
    } else {
        # band 0, the fastest: above 4.4 GHz at every corner
        set f 4.0e9
    }
    set d [expr {0.45e-9 + 3.3 / $f}]
    return [expr {max($first ? 1.6e-9 : 1.4e-9, $d)}]
}
set osc_runs 0
set osc_wall 0.0
# f at each vctrl level for one band; returns {f list, vreg list}
proc osc {band levels} {
    global dir vdd osc_runs osc_wall trim whole_opts
    set dwells {}
    foreach v $levels { lappend dwells [osc_dwell $band [expr {![llength $dwells]}]] }
    incr osc_runs
    set tag osc_b${band}_[llength $levels]_$osc_runs
    set deck [file join $dir $tag.sp]
    set stop [expr [join $dwells +]]
    set t0 [clock milliseconds]
    set dc [fcpll::dc_start $dir [dict create band $band trim $trim v [lindex $levels 0]]]
    set o [dict merge $whole_opts [dict create band $band trim $trim n 16 vforce $levels \
        dwell $dwells dc $dc tstop $stop out [file join $dir $tag.txt] save {v(ck0) v(vreg)}]]
    set log [file join $dir $tag.log]
    # Where the time step collapses (ff_cold, band 6, 6.03 ns at a vctrl step: "timestep too
    # small" at vdd), the run is made again at 1.5 ps (from 2.5 ps) and then at 1 ps.
    whole_run [list whole_deck $o] $deck $log [whole_caps 1e-12]
    set osc_wall [expr {$osc_wall + ([clock milliseconds] - $t0) / 1000.0}]
    set wins {}
    set t 0.0
    foreach d $dwells {
        lappend wins "[expr {$t + 0.4e-9}]:[expr {$t + $d - 0.05e-9}]"
        set t [expr {$t + $d}]
    }
    set m [measure measure.osc [file join $dir $tag.txt] --level [expr {$vdd / 2}] \
        --windows [join $wins ,] --mean v(vreg)]
    set f {}; set vr {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        lappend f [dict get $m f_$k]; lappend vr [dict get $m v_vreg_$k]
    }
    return [list $f $vr]
}

proc whole_deck {o cap} {
    global dir
    return [fcpll::top_deck $dir [dict merge $o [dict create tmax $cap]]]
}

# f at vpre for one band, measured once and kept for the second search
proc f_vpre {band} {
    global vpre fcache vcache
    if {![info exists fcache($band)]} {
        lassign [osc $band $vpre] f vr
        set fcache($band) [lindex $f 0]
        set vcache($band) [lindex $vr 0]
    }
    return $fcache($band)
}

# The band whose frequency at vpre is nearest the target; f falls as the code rises. The
# answer is the one the controller's binary search gives (the adjacent pair of bands around
# the target, then the nearer), but it is found with fewer runs: the bank adds capacitance in
# equal steps, so the period is close to linear in the code, and each probe is placed where the
# period reaches the target between the tightest measured pair (bands already measured, for
# either N, count). The period's line is close enough that the answer is most often next to
# the probe, so a probe that fails to halve the pair is followed by that neighbour (on the
# target's side), and a neighbour that fails to halve it by a bisection.
proc find_band {target {probe f_vpre} {cache fcache}} {
    upvar #0 $cache fcache
    set f_lo [$probe 0]
    set f_hi [$probe 31]
    if {$target > $f_lo} { return [list 0 $f_lo] }
    if {$target < $f_hi} { return [list 31 $f_hi] }
    set lo 0; set hi 31
    foreach {k f} [array get fcache] {
        if {$f >= $target && $k > $lo} { set lo $k; set f_lo $f }
        if {$f < $target && $k < $hi} { set hi $k; set f_hi $f }
    }
    set mode line
    while {$hi - $lo > 1} {
        set width [expr {$hi - $lo}]
        if {$mode eq "bisect"} {
            set k [expr {($lo + $hi) / 2}]
        } elseif {$mode eq "next"} {
            set k [expr {$k == $lo ? $lo + 1 : $hi - 1}]
        } else {
            set x [expr {(1.0 / $target - 1.0 / $f_lo) / (1.0 / $f_hi - 1.0 / $f_lo)}]
            set k [expr {min($hi - 1, max($lo + 1, $lo + round($x * $width)))}]
        }
        set f [$probe $k]
        if {$f >= $target} { set lo $k; set f_lo $f } else { set hi $k; set f_hi $f }
        if {2 * ($hi - $lo) <= $width} {
            set mode line
        } else {
            set mode [dict get {line next next bisect bisect line} $mode]
        }
    }
    if {abs($f_lo - $target) <= abs($f_hi - $target)} { return [list $lo $f_lo] }
    return [list $hi $f_hi]
}

# Quadratic fit of f(v) about vpre: {f0 dfdv d2fdv2}
proc fit {levels freqs} {
    global vpre
    set m [measure measure.fit --x [join $levels ,] --y [join $freqs ,] --about $vpre]
    return [list [dict get $m c0] [dict get $m c1] [dict get $m c2]]
}

# R1, C1, C2 of the loop filter (blocks/lpf.sp) at the corner: {ohm F F}
proc lpf_values {} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        regexp -nocase {(\.subckt lpf .*?\.ends)} [fcpll::slurp $::env(SIGNOFF_NETLIST)] -> text
    } else {
        set text [fcpll::slurp [file join $fcpll::root blocks lpf.sp]]
    }
    set out {}
    foreach {dev fac} {R1 rfac C1 cfac C2 cfac} {
        set re "^$dev\\s+\\S+\\s+\\S+\\s+\\W?(\[0-9.\]+)(\[a-z\]*)\\*$fac"
        if {![regexp -line -nocase $re $text -> num unit]} {
            puts stderr "no $dev in the loop filter"; exit 3
        }
        set scale [dict get {{} 1 k 1e3 meg 1e6 p 1e-12 f 1e-15 n 1e-9 u 1e-6 m 1e-3} [string tolower $unit]]
        lappend out [expr {$num * $scale * [fcpll::param $fac]}]
    }
    return $out
}

# The slope of a measured curve (v f pairs, piecewise linear) at v
proc slope_at {pts v} {
    foreach {v1 f1} [lrange $pts 0 end-2] {v2 f2} [lrange $pts 2 end] {
        if {$v2 eq ""} { break }
        if {$v >= $v1 && $v <= $v2} { return [expr {($f2 - $f1) / ($v2 - $v1)}] }
    }
    puts stderr "slope_at: $v outside the curve"; exit 3
}

# The levels of each curve. At N = 16 they are wide enough to hold the 1 ns start's excursion
# (about 0.3 V above vpre on C2), since the settling run's behavioural ring follows that curve.
# At N = 18 the curve gives only the in-lock run's start (the lock point) and its figures, so
# it is the band search's own reading at vpre and two levels 0.1 and 0.2 V from it on the
# side where N fref lies (one run of 3.0 ns in place of four levels over 5.8 ns).
set levels {0.15 0.25 0.35 0.45 0.55 0.65}
set side_n(18) 1
# The band for N fref and its measured curve: sets band, fpts (v f pairs), f0, dfdv, vreg,
# vlock and in_curve for n, and prints them.
# (with `forced`, that band, not the search's)
proc band_curve {n {forced {}}} {
    global fref levels side_n band fpts f0 dfdv d2 vreg vlock in_curve vpre fcache vcache
    set lv $levels
    set target [expr {$n * $fref}]
    if {$forced ne {}} { set band($n) $forced } else { lassign [find_band $target] band($n) fpre }
    if {[info exists side_n($n)] && [info exists vcache($band($n))]} {
        # f rises with vctrl
        set b $band($n)
        if {$fcache($b) < $target} {
            set lv [list $vpre [expr {$vpre + 0.1}] [expr {$vpre + 0.2}]]
            lassign [osc $b [lrange $lv 1 end]] freqs vregs
            set freqs [linsert $freqs 0 $fcache($b)]
            set vregs [linsert $vregs 0 $vcache($b)]
        } else {
            set lv [list [expr {$vpre - 0.2}] [expr {$vpre - 0.1}] $vpre]
            lassign [osc $b [lrange $lv 0 1]] freqs vregs
            lappend freqs $fcache($b)
            lappend vregs $vcache($b)
        }
    } else {
        lassign [osc $band($n) $lv] freqs vregs
    }
    lassign [fit $lv $freqs] f0($n) dfdv($n) d2($n)
    # vreg at the level nearest vpre
    set best 0
    for {set k 1} {$k < [llength $lv]} {incr k} {
        if {abs([lindex $lv $k] - $vpre) < abs([lindex $lv $best] - $vpre)} { set best $k }
    }
    set vreg($n) [lindex $vregs $best]
    set fpts($n) {}
    foreach v $lv f $freqs { lappend fpts($n) $v $f }
    # vctrl where the measured curve (piecewise linear) gives N fref. Where the band's curve
    # does not reach N fref over the levels, the in-lock runs start at the level nearest it
    # (the curve's end), and no lock point is printed: osc_target_in_curve says which.
    set vlock($n) {}
    foreach {v1 f1} [lrange $fpts($n) 0 end-2] {v2 f2} [lrange $fpts($n) 2 end] {
        if {$v2 eq ""} { break }
        if {($f1 - $target) * ($f2 - $target) <= 0 && $f2 != $f1} {
            set vlock($n) [expr {$v1 + ($target - $f1) * ($v2 - $v1) / ($f2 - $f1)}]
            break
        }
    }
    set in_curve($n) [expr {$vlock($n) ne {}}]
    if {!$in_curve($n)} {
        set best {}
        foreach {v f} $fpts($n) {
            if {$best eq {} || abs($f - $target) < $bestd} { set best $v; set bestd [expr {abs($f - $target)}] }
        }
        set vlock($n) $best
    }
    figure osc_band_n$n $band($n)
    figure osc_f_vpre_ghz_n$n [expr {$f0($n) / 1e9}]
    figure osc_kvco_ghz_per_v_n$n [expr {$dfdv($n) / 1e9}]
    figure osc_kvco_over_f0_per_v_n$n [expr {$dfdv($n) / $f0($n)}]
    figure osc_vreg_v_n$n $vreg($n)
    figure osc_target_in_curve_n$n $in_curve($n)
    if {$in_curve($n)} { figure osc_vctrl_lock_v_n$n $vlock($n) }
    figure osc_vctrl_start_v_n$n $vlock($n)
}

# The pacing of the settling run: a grid of breakpoints through a window about each predicted
# edge, from `pre` before it to `post` after a rising edge (250 ps after a falling one). Within
# a window the step restarts at each breakpoint and doubles up to the next one, so it reaches
# about half the grid's spacing; at ff_cold, Newton fails for good on steps over about 2 ps
# while the detector switches after an edge (doc/failures/loop-settle-cost.md, fifth round), so
# the 5 ps grid (steps to 2.5 ps) stopped there in every run and the grid is 3 ps (steps to
# 1.5 ps). At ss_hot the paced run stopped twice 260 ps after a rising reference edge, 10 ps past
# the end of a 250 ps window (third round), so its rising windows run 400 ps; at tt and ff_cold
# 250 ps ran (third round). Each window starts 40 ps before its edge (70 ps before the sixth
# round; the fb windows are widened by half the edge's distance from the reference edge, where
# the transistor loop strays most from the prediction). At ff_cold the 3 ps grid runs from the
# window's start to 120 ps after the edge and a 5 ps grid after it: the first 200 ns of the
# fifth round's ff_cold deck ran so by hand with 22 % fewer time points than its own pacing,
# and fb - ref within 0.15 ps of it (sixth round). Where a try stops, the next one runs:
# {grid post pre [fine_grid fine_post]} each, the last the windows of the fifth round on the
# 3 ps grid.
if {[string tolower [fcpll::param process]] eq "ff"} {
    set pace_tries {{5e-12 250e-12 40e-12 3e-12 120e-12} {3e-12 400e-12 70e-12}}
} elseif {[string tolower [fcpll::param process]] eq "ss"} {
    set pace_tries {{5e-12 400e-12 40e-12} {3e-12 400e-12 70e-12}}
} else {
    set pace_tries {{5e-12 250e-12 40e-12} {5e-12 400e-12 70e-12} {3e-12 400e-12 70e-12}}
}

# Write the breakpoint file of the settling run from the predicted run: {grid post pre
# [fine_grid fine_post]}
proc pace_file {try} {
    global dir vdd o
    lassign $try spacing post pre fine fine_post
    set graded {}
    if {$fine ne {}} { set graded [list --fine-spacing $fine --fine-post $fine_post] }
    return [measure measure.loop pace [file join $dir settle_pred.txt] --vdd $vdd \
        --out [file join $dir settle_pace.txt] --pre $pre --post $post --post-fall 250e-12 --spacing $spacing \
        {*}$graded --dense 0:2e-9,[expr {[dict get $o tpre] - 100e-12}]:[expr {[dict get $o tpre] + 500e-12}]]
}

# Wait for the paced settling run. Where its log is not clean, run it again with the next
# pacing of pace_tries, then at the 2 ps cap with KLU, and then at the 2 ps cap with ngspice's
# own solver (the run that served before); each log is kept (settle_t<k>.log, settle_2ps.log,
# settle_2ps_nk.log) and the last one is checked as every other. Returns {paced klu try}: try
# counts from 1 (pace_tries' first), 0 for the 2 ps runs.
proc settle_finish {handle} {
    global dir o o2ps pace_tries
    lassign $handle pids
    foreach pid $pids {
        while {[fcpll::running $pid]} { after 500 }
    }
    if {[fcpll::log_problems [file join $dir settle.log]] eq ""} { return {1 1 1} }
    # (said by settle_paced = 0 and the logs, not on stderr: signoff takes any stderr line as
    # the bench's failure)
    set k 1
    foreach try [lrange $pace_tries 1 end] {
        incr k
        file delete -force [file join $dir settle.txt]
        pace_file $try
        set deck [file join $dir settle_t$k.sp]
        fcpll::write $deck [fcpll::loop_deck $dir $o]
        if {[fcpll::ngspice_ok $deck [file join $dir settle_t$k.log]]} { return [list 1 1 $k] }
    }
    file delete -force [file join $dir settle.txt]
    set deck [file join $dir settle_2ps.sp]
    fcpll::write $deck [fcpll::loop_deck $dir $o2ps]
    if {[fcpll::ngspice_ok $deck [file join $dir settle_2ps.log]]} { return {0 1 0} }
    file delete -force [file join $dir settle.txt]
    set deck [file join $dir settle_2ps_nk.sp]
    fcpll::write $deck [fcpll::loop_deck $dir [dict merge $o2ps {klu 0}]]
    fcpll::ngspice $deck [file join $dir settle_2ps_nk.log]
    return {0 0 0}
}
# ---- window-end mode: the loop locked near one end of the vctrl window -------------------
# The band and N whose measured curve puts N fref nearest vctrl = V at this corner are found by
# measurement: f at V in each probed band (the same search as at vpre, on f(V)), for N = 12,
# 14, 16 and 18, the pair with the smallest gap in per cent taken. Then the settling run (the
# detector, pump, bias and ladder on transistors: the static error's sources; ring and
# dividers behavioural on that band's curve) from the preset, paced as below, until the lock
# has held 50 cycles plus 15; no phase step. Figures: we_* (the pair, its lock point, the
# settling run's lock and static phase error) and their CPU time. The in-lock runs on
# transistors are not made here.
proc f_at_end {band} {
    global window_end fecache
    if {![info exists fecache($band)]} { set fecache($band) [lindex [lindex [osc $band $window_end] 0] 0] }
    return $fecache($band)
}
if {$window_end ne {}} {
    set best {}
    foreach n {12 14 16 18} {
        set target [expr {$n * $fref}]
        lassign [find_band $target f_at_end fecache] b f
        set gap [expr {100.0 * ($f - $target) / $target}]
        figure we_gap_pct_n$n $gap
        figure we_band_n$n $b
        if {$best eq {} || abs($gap) < abs([lindex $best 2])} { set best [list $n $b $gap] }
    }
    lassign $best n b gap
    # the curve's lowest level (0.15 V) may lie 0.3 V below the end: its dwell is set for
    # 0.6 times f at the end (at ss_hot a dwell set for 4 GHz left two edges at 0.35 V)
    set fhint($b) [expr {0.6 * $fecache($b)}]
    band_curve $n $b
    figure we_n $n
    figure we_band $b
    figure we_target_v $window_end
    if {!$in_curve($n)} { puts stderr "window-end: N fref is outside the band's measured curve"; exit 3 }
    set cvctrl [fcpll::ring_cvctrl $dir $band($n) $vreg($n) $vlock($n)]
    lassign [fcpll::pump_current $dir $vlock($n) $trim] iup idn
    figure we_pump_iup_ua [expr {$iup * 1e6}]
    figure we_pump_idn_ua [expr {$idn * 1e6}]
    figure we_pump_mismatch_pct [expr {100.0 * ($iup - $idn) / (0.5 * ($iup + $idn))}]
    set tr0 21e-9
    set o [dict create swap {pfd cp bias ladder} trim $trim n $n fref $fref vpre $vpre f0 $f0($n) fpts $fpts($n) \
        tpre 20e-9 tr0 $tr0 perr 1e-9 tstep 1e-12 cvctrl $cvctrl out [file join $dir settle.txt]]
    set cycles_max 160.5
    set lockpred [dict merge $o [dict create swap {} icp [expr {($iup + $idn) / 2}] tmax 20e-12 \
        tstop [expr {$tr0 + $cycles_max / $fref}] out [file join $dir settle_lockpred.txt]]]
    fcpll::write [file join $dir settle_lockpred.sp] [fcpll::loop_deck $dir $lockpred]
    fcpll::ngspice [file join $dir settle_lockpred.sp] [file join $dir settle_lockpred.log]
    set lp [measure measure.loop [file join $dir settle_lockpred.txt] --n $n --vdd $vdd]
    set cycles $cycles_max
    if {[dict get $lp locked]} {
        set k [expr {round(([dict get $lp lock_time_ns] * 1e-9 - $tr0) * $fref)}]
        set cycles [expr {min($cycles_max, $k + 50 + 15 + 0.5)}]
    }
    dict set o tstop [expr {$tr0 + $cycles / $fref}]
    set pred [dict merge $lockpred [dict create tstop [dict get $o tstop] out [file join $dir settle_pred.txt]]]
    fcpll::write [file join $dir settle_pred.sp] [fcpll::loop_deck $dir $pred]
    fcpll::ngspice [file join $dir settle_pred.sp] [file join $dir settle_pred.log]
    pace_file [lindex $pace_tries 0]
    set o2ps $o
    dict set o pace [file join $dir settle_pace.txt]
    dict set o tmax 50e-12
    dict set o dc [fcpll::loop_dc $dir $o]
    dict set o klu 1
    dict set o2ps dc [lsearch -all -inline -not -glob [dict get $o dc] pace=*]
    dict set o2ps klu 1
    fcpll::write [file join $dir settle.sp] [fcpll::loop_deck $dir $o]
    lassign [settle_finish [fcpll::ngspice_start [list [file join $dir settle.sp] [file join $dir settle.log]]]] paced klu try
    figure we_settle_paced $paced
    figure we_settle_pace_try $try
    set s [measure measure.loop [file join $dir settle.txt] --n $n --vdd $vdd]
    dict for {k v} $s { figure we_settle_$k $v }
    if {![dict get $s locked]} { puts stderr "window-end: the settling run did not lock"; exit 5 }
    figure we_static_phase_error_ps [expr {abs([dict get $s static_phase_error_ps])}]
    set cpu 0.0
    foreach log [glob -directory $dir *.log] {
        if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} [fcpll::slurp $log] -> sec]} {
            set cpu [expr {$cpu + $sec}]
        }
    }
    figure we_cpu_min_total [expr {$cpu / 60.0}]
    figure we_wall_s [expr {([clock milliseconds] - $t_all) / 1000.0}]
    exit 0
}

# ---- the settling run, then the in-lock run on transistors ---------------------------
# The settling run (ring and dividers behavioural) needs only the N = 16 curve, and it is the
# bench's longest run, so it starts in the background as soon as that curve is measured; the
# N = 18 search and the transistor runs go on beside it, one ngspice each.
# A uniform largest step had to be 2 ps: at 3 ps it ran at tt and ss_hot (tt: locked at 373 ns
# against 369 ns) but the time step collapsed at the first reference edge at ff_cold, and at
# 4 ps at tt (doc/failures/loop-settle-timestep.md); the settling run is paced instead (below).
band_curve 16
# the ring's control capacitance and the pump's current, both at the N = 16 lock point
set cvctrl [fcpll::ring_cvctrl $dir $band(16) $vreg(16) $vlock(16)]
figure settle_cvctrl_ff [expr {$cvctrl * 1e15}]
lassign [fcpll::pump_current $dir $vlock(16) $trim] iup idn
set icp [expr {($iup + $idn) / 2}]
figure pump_iup_ua [expr {$iup * 1e6}]
figure pump_idn_ua [expr {$idn * 1e6}]
# The phase step comes in mid-cycle once the loop has locked and held 50 cycles, and the run
# ends 24 cycles after it. The lock is predicted by the behavioural loop (below) from the same
# start without the step: the step comes at its lock, plus the 50 held cycles, plus a margin
# of 8 cycles, and at the latest at 160.5 cycles (the fixed place before). The transistor loop
# locked at most 2 cycles after the prediction in the runs of the fourth and fifth rounds (tt
# 93 against 85 ns and 81 against 77 ns; ff_cold 169 against 173 ns; ss_hot 301-309 against
# 373-381 ns), and the static phase error is read over the 50 cycles before the step, so it
# is read in lock with 6 cycles to spare. The 24 cycles after the step hold the largest gap to
# the model in the fifth round's runs (tt cycle 19 of a slow plateau, 14.55 % over 20, 24 or
# 32 cycles; ff_cold cycle 4, 14.67 % over 12 to 32; read again from their waveforms).
set tr0 21e-9
set step_cycles_max 160.5
set step_margin 8
set step_tail 24
set step_s 30e-12
set o [dict create swap {pfd cp bias ladder} trim $trim n 16 fref $fref vpre $vpre f0 $f0(16) fpts $fpts(16) \
    tpre 20e-9 tr0 $tr0 perr 1e-9 tstep 1e-12 cvctrl $cvctrl step_s $step_s out [file join $dir settle.txt]]
set lockpred [dict merge $o [dict create swap {} icp $icp tmax 20e-12 \
    tstop [expr {$tr0 + $step_cycles_max / $fref}] out [file join $dir settle_lockpred.txt]]]
dict unset lockpred step_s
fcpll::write [file join $dir settle_lockpred.sp] [fcpll::loop_deck $dir $lockpred]
fcpll::ngspice [file join $dir settle_lockpred.sp] [file join $dir settle_lockpred.log]
set lp [measure measure.loop [file join $dir settle_lockpred.txt] --n 16 --vdd $vdd]
set step_cycles $step_cycles_max
if {[dict get $lp locked]} {
    figure settle_pred_lock_time_ns [dict get $lp lock_time_ns]
    set k [expr {round(([dict get $lp lock_time_ns] * 1e-9 - $tr0) * $fref)}]
    set step_cycles [expr {min($step_cycles_max, $k + 50 + $step_margin + 0.5)}]
}
set step_at [expr {$tr0 + $step_cycles / $fref}]
figure settle_step_at_ns [expr {$step_at * 1e9}]
dict set o step_at $step_at
dict set o tstop [expr {$step_at + $step_tail / $fref}]
# The time step: the transistor detector needs steps under 2 ps through its switching after each
# edge of ref or fb (longer ones make Newton fail on the kit's devices, for good), and none
# between edges (doc/failures/loop-settle-cost.md). The edges of fb are not known before the
# run, so they are predicted: the same loop on behavioural blocks (the XSPICE detector, the
# pump as the measured Icp) from the same start, with the same curve and reference. The
# settling run then carries breakpoints through a window about each predicted edge (widened by
# half its distance from the reference edge, where the transistor loop strays most from the
# prediction), through the first 2 ns and about the preset's release, and a largest step of
# 50 ps elsewhere: the grid and the windows are pace_tries' (above). Where the paced runs stop,
# the settling run is made at the 2 ps cap throughout; settle_paced, settle_pace_try and
# settle_pace_grid_ps say which run gave the figures.
set pred [dict merge $o [dict create swap {} icp $icp tmax 20e-12 out [file join $dir settle_pred.txt]]]
fcpll::write [file join $dir settle_pred.sp] [fcpll::loop_deck $dir $pred]
fcpll::ngspice [file join $dir settle_pred.sp] [file join $dir settle_pred.log]
set pace [pace_file [lindex $pace_tries 0]]
dict for {k v} $pace { figure settle_$k $v }
# The settling decks use the KLU solver: the paced settling deck of 6a44f5b at ss_hot, run by
# hand with KLU, gave the same lock (357.011 ns), static error (-3.4754 ps) and step error
# (12.2073 %) as the bench's run without it, in 492 s of CPU against 821 s; the first 80 ns of
# the tt deck gave the same time points and fb edges within 0.002 ps (doc/failures/
# loop-settle-cost.md). (With KLU no .ic may sit on a node that a source holds: loop_deck leaves
# those out. The start itself is found without KLU, as before.)
set o2ps $o
dict set o pace [file join $dir settle_pace.txt]
dict set o tmax 50e-12
dict set o dc [fcpll::loop_dc $dir $o]
dict set o klu 1
# (without the pacing source's node: an .ic on a node the deck does not have stops ngspice)
dict set o2ps dc [lsearch -all -inline -not -glob [dict get $o dc] pace=*]
dict set o2ps klu 1
set settle_deck [file join $dir settle.sp]
fcpll::write $settle_deck [fcpll::loop_deck $dir $o]
set t_settle [clock milliseconds]
set settle_run [fcpll::ngspice_start [list $settle_deck [file join $dir settle.log]]]
# FCPLL_JOBS=1: one ngspice at a time (the settling run is waited for here)
if {[info exists ::env(FCPLL_JOBS)] && $::env(FCPLL_JOBS) == 1} { lassign [settle_finish $settle_run] paced settle_klu settle_try }

band_curve 18
figure osc_runs $osc_runs
figure osc_wall_s $osc_wall

# Run B of the whole transistor IP: ten reference cycles at N = 18, started in lock. N = 18 is
# the division at 4.5 GHz, where the specification gives the power, and the divider's largest
# count; the N = 16 loop is the settling run's. Run A, before it, is the same start with no
# reference, stopped just past the first fb edge after the divider's release (at most one fb
# period, 5 ns); run B's first reference edge comes `lead` ahead of that edge (fb late, so the
# pump must add charge). The last eight cycles give the power (the regulator's start is over
# within two cycles of the first reference edge). The run ends 0.1 cycle after the eleventh
# reference edge (0.3 before the sixth round), past its fb edge (fb 9-50 ps late in the
# fifth round's runs).
set lead 50e-12
set n_inlock 18
set b_cycles 10.1
set power_cycles 8
set t0 [clock milliseconds]
set n $n_inlock
set dc [fcpll::dc_start $dir [dict create band $band($n) trim $trim v $vlock($n)]]
set base [dict merge $whole_opts [dict create band $band($n) trim $trim n $n dc $dc \
    vic $vlock($n) rstb_t 1e-9]]
set deck [file join $dir n${n}_a.sp]
whole_run [list whole_deck [dict merge $base [dict create tstop 5e-9 stop_fb 1e-9 \
    out [file join $dir n${n}_a.txt] save {v(fb) v(ck0)}]]] $deck [file join $dir n${n}_a.log] [whole_caps 1.5e-12]
figure runs_a_wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]

set t_fb [dict get [measure measure.inlock first [file join $dir n${n}_a.txt] --vdd $vdd --after 1e-9] fb_first_s]
set t1 [expr {$t_fb - $lead}]
set deck [file join $dir n${n}_b.sp]
set t0 [clock milliseconds]
set b_tmax [whole_run [list whole_deck [dict merge $base [dict create tref1 $t1 \
    tstop [expr {$t1 + $b_cycles / $fref}] out [file join $dir n${n}_b.txt]]]] \
    $deck [file join $dir n${n}_b.log] [whole_caps 1.5e-12]]
figure runs_b_tmax_ps [expr {$b_tmax * 1e12}]
figure runs_b_wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]
if {![info exists paced]} { lassign [settle_finish $settle_run] paced settle_klu settle_try }
figure settle_paced $paced
figure settle_pace_try $settle_try
if {$settle_try} {
    lassign [lindex $pace_tries $settle_try-1] grid - - fine
    figure settle_pace_grid_ps [expr {$grid * 1e12}]
    if {$fine ne {}} { figure settle_pace_fine_grid_ps [expr {$fine * 1e12}] }
}
figure settle_klu $settle_klu
figure settle_wall_s [expr {([clock milliseconds] - $t_settle) / 1000.0}]

# the model's parameters at this corner
lassign [lpf_values] r1 c1 c2
set c2 [expr {$c2 + $cvctrl + [fcpll::param cwire] * [fcpll::param cfac]}]
set kvco [slope_at $fpts(16) $vlock(16)]
figure step_icp_ua [expr {$icp * 1e6}]
figure step_kvco_ghz_per_v [expr {$kvco / 1e9}]
figure step_r1_kohm [expr {$r1 / 1e3}]
figure step_c1_pf [expr {$c1 * 1e12}]
figure step_c2_pf [expr {$c2 * 1e12}]
figure step_s_ps [expr {$step_s * 1e12}]
set s [measure measure.loop [file join $dir settle.txt] --n 16 --vdd $vdd --step-at $step_at \
    --step-s $step_s --icp $icp --kvco $kvco --r1 $r1 --c1 $c1 --c2 $c2]
dict for {k v} $s { figure settle_$k $v }
set locked [dict get $s locked]
set r [measure measure.inlock check [file join $dir n${n_inlock}_b.txt] --n $n_inlock --vdd $vdd \
    --power-cycles $power_cycles]
dict for {k v} $r { figure n${n_inlock}_$k $v }
if {![dict get $r count_ok] || ![dict get $r correction_ok]} { set locked 0 }
set power_mw [dict get $r power_mw]

# The cost of a whole transistor settle: run B's own analysis time (ngspice's rusage) per
# simulated reference cycle, times the cycles the settling run needed (its lock time from the
# first reference edge, plus the 50 locked cycles): a projection from a measured rate, named
# as such.
set text [fcpll::slurp [file join $dir n${n_inlock}_b.log]]
if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> cpu]} {
    set per_cycle [expr {$cpu / (($t1 + $b_cycles / $fref) * $fref)}]
    figure whole_settle_cpu_s_per_ref_cycle $per_cycle
    if {[dict exists $s lock_time_ns]} {
        set ncyc [expr {([dict get $s lock_time_ns] - 21.0) * 1e-9 * $fref + 50}]
        figure whole_settle_projected_min [expr {$per_cycle * $ncyc / 60.0}]
    }
}
figure locked $locked
# the magnitude of the mean fb - ref time in lock (its sign is in settle_static_phase_error_ps);
# a settling run that has not locked has no static phase error, so none is printed
if {[dict exists $s static_phase_error_ps]} {
    figure static_phase_error_ps [expr {abs([dict get $s static_phase_error_ps])}]
}
figure power_mw $power_mw
# largest gap between the model's and the transistor loop's phase-step response, per cent of
# the step (settling run; printed only when the loop locked before the step)
if {[dict exists $s step_error_pct]} { figure step_error_pct [dict get $s step_error_pct] }
# ngspice CPU time: each log's analysis time, in four parts: the oscillator runs, the settling
# runs (with the behavioural ones), the in-lock runs, and the whole IP's operating points
# (dcstart*: the last one and each attempt that failed; a failed one can cost a minute). The
# other operating points and the AC run print no analysis time (under a second each).
set cpu [dict create]
foreach log [glob -nocomplain -directory $dir *.log] {
    set text [fcpll::slurp $log]
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> sec]} { continue }
    set name [file rootname [file tail $log]]
    if {[string match osc_* $name]} {
        set k osc
    } elseif {[string match settle* $name]} {
        set k settle
    } elseif {[string match dcstart* $name]} {
        set k start
    } else {
        set k inlock
    }
    if {![dict exists $cpu $k]} { dict set cpu $k 0.0 }
    dict set cpu $k [expr {[dict get $cpu $k] + $sec}]
}
set total 0.0
foreach k {osc settle inlock start} {
    if {![dict exists $cpu $k]} { puts stderr "no analysis time in the $k logs"; exit 3 }
    figure ${k}_cpu_min [expr {[dict get $cpu $k] / 60.0}]
    set total [expr {$total + [dict get $cpu $k]}]
}
figure cpu_min_total [expr {$total / 60.0}]
figure loop_wall_s [expr {([clock milliseconds] - $t_all) / 1000.0}]
