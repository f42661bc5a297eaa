#!/usr/bin/env tclsh
# Regulator bench
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib mismatch.tcl]

set dir [fcpll::workdir regulator]
set vdd [fcpll::param vdd]
set load [expr {[info exists ::env(FCPLL_REG_LOAD)] ? $::env(FCPLL_REG_LOAD) : "ring"}]
set seeds [expr {[info exists ::env(FCPLL_REG_SEEDS)] ? $::env(FCPLL_REG_SEEDS) : {11 12 13 14 15 16 17 18 19 20}}]
set cells_used {bias ladder ldo ring bandbank}

# Timing: the ring starts within a nanosecond and the regulator settles in a few of its
# 2.6-4 ns output time constants; the measurement removes what drift is left.
set settle 12e-9
set ncyc 1
set t_ripple [expr {$settle + $ncyc / 50e6}]
set t_step 22e-9
set t_line [expr {$t_step + 16e-9}]
# Largest time step 7.5 ps: the runs are bound by it (all but 0.2 % of the steps at 5 ps);
# against 5 ps the nominal ripple run's rejection moved by 1e-5 dB and the line run's by
# 1e-4 dB at tt, at 64 % of the CPU time (10 ps: no faster). No KLU: 3 % faster, but at tt it
# found the line run's operating point with the ring running where the default solver does
# not, so the ring started at once and the line rejection moved by 0.39 dB.
set tmax [expr {[info exists ::env(FCPLL_REG_TMAX)] ? $::env(FCPLL_REG_TMAX) : "7.5p"}]

# Write the header: under signoff its own; by hand, the corner's models and only the cells
# this deck uses (a neighbour's unfinished cell does not stop this bench).
proc header_lines {dir} {
    global cells_used
    if {[info exists ::env(SIGNOFF_HEADER)]} { return [fcpll::header $dir] }
    set out {}
    foreach l [fcpll::header $dir] {
        if {[regexp {blocks/(\w+)\.sp$} $l -> c] && [lsearch $cells_used $c] < 0} { continue }
        lappend out $l
    }
    return $out
}

# Find the netlist that defines the ldo (for the mismatch copies)
proc ldo_source {} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} { return $::env(SIGNOFF_NETLIST) }
    return [file join $fcpll::root blocks ldo.sp]
}

# Write one deck; `ldo` is the subcircuit the regulator instance uses. start: "op" starts
# from the operating point with the ring enabled (at its metastable point), "enable" with the
# ring disabled, enabled at 0.2 ns; "ramp" is the ramped start (the supply from 0 V, the ring
# disabled throughout), whose last node voltages seed a later operating point.
proc deck {name vsrc tstop ldo {extra {}} {start op} {rshunt 1e12}} {
    global dir load trim tmax
    set L [list "* fcpll regulator bench: $name" {*}[header_lines $dir] {*}$extra]
    if {$start eq "ramp"} {
        # as the start-up bench's run A: gear, a small charge tolerance, VDD held at 0 V for
        # 10 ps and ramped in 1 ns
        lappend L ".options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=1e10 chgtol=1e-17"
        lappend L "Vsup vsrc 0 PWL(0 0 10p 0 1n {vdd})" "Rsup vsrc vdd 0.1"
    } else {
        lappend L ".options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=$rshunt"
        lappend L "Vsup vsrc 0 $vsrc" "Rsup vsrc vdd 0.1"
    }
    lappend L "Ven en 0 {vdd}"
    if {$start eq "op"} {
        lappend L "Ventr entr 0 {vdd}"
    } elseif {$start eq "ramp"} {
        lappend L "Ventr entr 0 0"
    } else {
        lappend L "Ventr entr 0 PWL(0 0 180p 0 200p {vdd})"
    }
    foreach b {2 1 0} { lappend L "Vt$b trim$b 0 [expr {(($trim >> $b) & 1) ? "{vdd}" : 0}]" }
    lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias"
    lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
    lappend L "xldo vref vreg ibias_ota en vdd 0 $ldo"
    lappend L "* the pump's receiving diode on ibias_cp (4 fins, as in cp)"
    lappend L "Ncpd ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n"
    if {$load eq "res"} {
        lappend L "Rload vreg 0 {70*rfac}"
    } else {
        lappend L "Vctrl vctrl 0 0.35"
        lappend L "Vb4 b4 0 {vdd}" "Vb3 b3 0 0" "Vb2 b2 0 0" "Vb1 b1 0 0" "Vb0 b0 0 0"
        lappend L "xring vctrl vreg entr p0 p1 p2 p3 n0 n1 n2 n3 0 ring"
        lappend L "xbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg 0 bandbank"
    }
    if {$start eq "ramp"} {
        lappend L ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
        lappend L "tran 40n $tstop 0 1n uic" "rusage time" "wrdata [file join $dir $name.txt] all" ".endc" ".end"
        fcpll::write [file join $dir $name.sp] [join $L \n]
        return [list [file join $dir $name.sp] [file join $dir $name.log]]
    }
    if {$tstop eq "op"} {
        lappend L {*}[fcpll::op_end]
        fcpll::write [file join $dir $name.sp] [join $L \n]
        return [list [file join $dir $name.sp] [file join $dir $name.log]]
    }
    lappend L ".tran 0.5p $tstop 0 $tmax"
    lappend L ".control" "run" "rusage time"
    set probes "v(vreg) v(vdd) v(vref)"
    if {$load ne "res"} { append probes " v(p0)" }
    lappend L "set wr_singlescale" "set wr_vecnames"
    lappend L "wrdata [file join $dir $name.dat] $probes"
    lappend L ".endc" ".end"
    fcpll::write [file join $dir $name.sp] [join $L \n]
    return [list [file join $dir $name.sp] [file join $dir $name.log]]
}

# Pick the trim code that puts vref nearest 0.55 V, as the loop and supply benches do, so
# that vreg's offset from vref shows: operating points of bias, ladder and ldo on 70 ohm
proc pick_trim {} {
    global dir
    set L [list "* fcpll regulator bench: trim codes" {*}[header_lines $dir]]
    lappend L "Vsup vdd 0 {vdd}" "Ven en 0 {vdd}"
    lappend L "Vt2 trim2 0 0" "Vt1 trim1 0 0" "Vt0 trim0 0 0"
    lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias"
    lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
    lappend L "xldo vref vreg ibias_ota en vdd 0 ldo" "Rload vreg 0 {70*rfac}"
    lappend L "Ncpd ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n"
    lappend L ".control"
    for {set c 0} {$c < 8} {incr c} {
        foreach b {2 1 0} {
            set v [expr {(($c >> $b) & 1) ? [fcpll::param vdd] : 0}]
            lappend L "alter Vt$b dc=$v"
        }
        lappend L "op" "echo CODE $c \$&v(vreg) \$&v(vref)"
    }
    lappend L ".endc" ".end"
    fcpll::write [file join $dir trim.sp] [join $L \n]
    if {![timed_ok [file join $dir trim.sp] [file join $dir trim.log]]} { fcpll::check_log [file join $dir trim.sp] [file join $dir trim.log] }
    set text [fcpll::slurp [file join $dir trim.log]]
    set best -1; set err 1e9
    foreach {-> c v r} [regexp -all -inline -line {^CODE (\d) (\S+) (\S+)} $text] {
        if {abs($r - 0.55) < $err} { set err [expr {abs($r - 0.55)}]; set best $c; set bv $v; set br $r }
    }
    if {$best < 0} { puts stderr "no vref from the trim run"; exit 3 }
    puts stderr "trim code $best: vref [format %.4f $br] V, vreg on 70 ohm [format %.4f $bv] V"
    return $best
}

# Sum ngspice's own "Total analysis time" over the logs (wall time: it grows with the load)
proc analysis_seconds {logs} {
    set s 0.0
    foreach log $logs {
        set text [fcpll::slurp $log]
        if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $text -> t]} { set s [expr {$s + $t}] }
    }
    return $s
}

# Run a deck in batch mode, its CPU time (user and system, /usr/bin/time) added to ::cpu;
# says whether its log is clean (1) or not (0)
set cpu 0.0
proc timed_ok {sp log} {
    if {[catch {fcpll::timed_spice $sp $log} sec]} { puts stderr $sec; exit 3 }
    set ::cpu [expr {$::cpu + $sec}]
    return [expr {[fcpll::log_problems $log] eq ""}]
}

# Run one deck from the operating point with the ring running; where that point does not
# converge (the ring's metastable point, met with some seeds), start with the ring disabled
proc run {name vsrc tstop ldo {extra {}}} {
    global logs
    lassign [deck $name $vsrc $tstop $ldo $extra op] sp log
    if {![timed_ok $sp $log]} {
        file rename -force $log [file rootname $log]_op.log
        lappend logs [file rootname $log]_op.log
        puts stderr "$name: no operating point with the ring running; the ring starts at 0.2 ns"
        lassign [deck $name $vsrc $tstop $ldo $extra enable] sp log
        if {![timed_ok $sp $log]} { retry_shunt $name $vsrc $tstop $ldo $extra }
    }
    lappend logs $log
}

# Where the chain's operating point does not converge from 0 V (tt, with the pump reference
# and the filtered vref: singular at the MOS capacitors and the ring's idle nodes): a .nodeset
# from the regulator's own point on 70 ohm, the ring running; then the ring disabled with a
# 1e10 shunt on every node (100 pA a volt against the regulator's 10 uA legs), then 1e9,
# then a .nodeset from a ramped start (retry_ramp)
proc retry_shunt {name vsrc tstop ldo extra} {
    global logs load
    set log [file join $::dir $name.log]
    file rename -force $log [file rootname $log]_enable.log
    lappend logs [file rootname $log]_enable.log
    set keep $load
    set load res
    lassign [deck ${name}_reg "DC {vdd}" op $ldo $extra] rsp rlog
    set load $keep
    if {![timed_ok $rsp $rlog]} { fcpll::check_log $rsp $rlog }
    lappend logs $rlog
    set ns ".nodeset"
    foreach e [fcpll::op_nodes $rlog] { lassign [split $e =] node value; append ns " v($node)=$value" }
    lassign [deck $name $vsrc $tstop $ldo [list {*}$extra $ns] op] sp log
    if {[timed_ok $sp $log]} { return $log }
    file rename -force $log [file rootname $log]_ns.log
    lappend logs [file rootname $log]_ns.log
    lassign [deck $name $vsrc $tstop $ldo [list {*}$extra $ns] enable 1e10] sp log
    set rs 1e10
    if {![timed_ok $sp $log]} {
        # then 1e9 (1 nA a volt): with the steered ring heads at tt every step above failed
        file rename -force $log [file rootname $log]_1e10.log
        lappend logs [file rootname $log]_1e10.log
        set rs 1e9
        lassign [deck $name $vsrc $tstop $ldo [list {*}$extra $ns] enable 1e9] sp log
        if {![timed_ok $sp $log]} {
            set rs 1e12
            set log [retry_ramp $name $vsrc $tstop $ldo $extra]
            puts "${name}_ramped_start = 1"
        }
    }
    puts "${name}_rshunt_ohm = $rs"
    return $log
}

# Last: a .nodeset from a ramped start. With the steered heads at ff_cold every step above
# failed on the nominal point (singular at the MOS capacitors' inner nodes, then "timestep too
# small" at vdd in ngspice's own transient operating point). A 10 us transient of the same
# chain from 0 V with the ring disabled (the regulator settles in 4-8 us at the corners, the
# start-up bench) ends near the disabled point; its last node voltages are only Newton's start,
# so the point used is still a converged operating point of the unchanged circuit, with the
# ring running, or else disabled. The ramp runs once a bench run, with the nominal regulator.
set ramp_ns {}
proc retry_ramp {name vsrc tstop ldo extra} {
    global logs ramp_ns load
    set log [file join $::dir $name.log]
    file rename -force $log [file rootname $log]_1e9.log
    lappend logs [file rootname $log]_1e9.log
    if {$ramp_ns eq ""} {
        lassign [deck ramp_start "DC {vdd}" 10u ldo {} ramp] rsp rlog
        if {![timed_ok $rsp $rlog]} { fcpll::check_log $rsp $rlog }
        lappend logs $rlog
        set f [open [file join $::dir ramp_start.txt]]
        set names [gets $f]
        set last {}
        while {[gets $f line] >= 0} { if {[string trim $line] ne ""} { set last $line } }
        close $f
        if {[llength $last] != [llength $names] || [llength $names] < 20} {
            puts stderr "regulator bench: [file join $::dir ramp_start.txt] garbled"; exit 3
        }
        set ramp_ns ".nodeset"
        foreach n $names v $last {
            if {$n eq "time" || [regexp {#|^n\.|branch|^vsrc$} $n]} { continue }
            regexp {^v\((.*)\)$} $n -> n
            append ramp_ns " v($n)=$v"
        }
        set k [lsearch -regexp $names {^(v\()?vreg\)?$}]
        if {$k < 0} { puts stderr "regulator bench: no vreg in [file join $::dir ramp_start.txt]"; exit 3 }
        puts stderr "regulator bench: ramped start to 10 us, vreg [format %.4f [lindex $last $k]] V at its end"
    }
    set ex [list {*}[lsearch -all -inline -not -glob $extra {.nodeset*}] $ramp_ns]
    lassign [deck $name $vsrc $tstop $ldo $ex op] sp log
    if {[timed_ok $sp $log]} { puts stderr "$name: operating point from the ramped start, the ring running"; return $log }
    file rename -force $log [file rootname $log]_ramp_op.log
    lappend logs [file rootname $log]_ramp_op.log
    lassign [deck $name $vsrc $tstop $ldo $ex enable] sp log
    if {![timed_ok $sp $log]} { fcpll::check_log $sp $log }
    puts stderr "$name: operating point from the ramped start, the ring disabled"
    return $log
}

set trim [pick_trim]
set ripple "DC {vdd} SIN({vdd} 0.02 50meg 0 0 0)"
set logs {}

# Run the nominal ripple and the line step
run ripple_s0 $ripple $t_ripple ldo
run line "PWL(0 0.665 [expr {$t_step - 1e-9}] 0.665 $t_step 0.735)" $t_line ldo

# Run the mismatch seeds: delvtrand on every ldo device. The nominal operating point is given
# as a .nodeset: from 0 V Newton diverged for some seeds, with the ring running or not.
# Where the point with the ring running does not converge (ff_cold with the re-cut ring), the
# point with the ring disabled stands in; the seeds' runs then start as ripple_s0 did.
lassign [deck nominal_op "DC {vdd}" op ldo] sp log
if {![timed_ok $sp $log]} {
    puts stderr "nominal_op: no operating point from 0 V with the ring running; tried again with the ring disabled"
    lassign [deck nominal_op "DC {vdd}" op ldo {} enable] sp log
    if {![timed_ok $sp $log]} { set log [retry_shunt nominal_op "DC {vdd}" op ldo {}] }
}
lappend logs $log
set nodeset ".nodeset"
foreach e [fcpll::op_nodes $log] { lassign [split $e =] node value; append nodeset " v($node)=$value" }
foreach s $seeds {
    set mm [file join $dir ldo_mismatch_s$s.sp]
    set names [fcpll::mismatch_write [list [ldo_source]] $s $mm {xldo ldo}]
    run ripple_s$s $ripple $t_ripple [dict get $names xldo] [list ".include $mm" $nodeset]
}

set py [file join $fcpll::root measure regulator.py]
set rc [catch {exec env PYTHONPATH=$fcpll::root python3 $py $dir $load $settle $ncyc $t_step \
    [join [concat 0 $seeds] ,] 2>@ stderr} out]
puts $out
puts "trim_code = $trim"
# cost: ngspice's CPU time summed over the runs (each single-threaded); analysis_s sums
# ngspice's own analysis time instead, which is wall time
puts "cpu_s = [format %.1f $cpu]"
puts "analysis_s = [format %.1f [analysis_seconds $logs]]"
if {$rc} { exit 4 }
