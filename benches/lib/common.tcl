# Bench procedures

namespace eval fcpll {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Leaf cells from the configuration
proc fcpll::cells {} {
    variable root
    set text [fcpll::slurp [file join $root signoff fcpll.toml]]
    if {![regexp {cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "signoff/fcpll.toml has no \[library\] cells"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} $list]
}

# Corners of the limits file
proc fcpll::corners {} {
    variable root
    set text [fcpll::slurp [file join $root signoff fcpll.limits.toml]]
    set out [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set chunk [string range $text $start [expr {$start + 400}]]
        regexp {name\s*=\s*"([^"]+)"} $chunk -> name
        regexp {process\s*=\s*"([^"]+)"} $chunk -> process
        regexp {vdd\s*=\s*([0-9.eE+-]+)} $chunk -> vdd
        regexp {temp\s*=\s*([0-9.eE+-]+)} $chunk -> temp
        regexp {params\s*=\s*\{([^\}]*)\}} $chunk -> params
        set p [dict create]
        foreach {-> k v} [regexp -all -inline {(\w+)\s*=\s*([0-9.eE+-]+)} $params] { dict set p $k $v }
        dict set out $name [dict create process $process vdd $vdd temp $temp params $p]
    }
    return $out
}

# Corner of this run
proc fcpll::corner_name {} {
    if {[info exists ::env(SIGNOFF_CORNER)]} { return $::env(SIGNOFF_CORNER) }
    if {[info exists ::env(FCPLL_CORNER)]} { return $::env(FCPLL_CORNER) }
    return tt
}

# One value of the corner
proc fcpll::param {key} {
    set up [string toupper $key]
    if {[info exists ::env(SIGNOFF_$up)] && $::env(SIGNOFF_$up) ne ""} { return $::env(SIGNOFF_$up) }
    set c [dict get [corners] [corner_name]]
    if {[dict exists $c $key]} { return [dict get $c $key] }
    return [dict get $c params $key]
}

# Run folder
proc fcpll::workdir {bench} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} { set d $::env(SIGNOFF_DIR) } else {
        set d [file join $root build $bench [corner_name]]
    }
    file mkdir $d
    return $d
}

# Deck header
proc fcpll::header {dir {only {}}} {
    variable root
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        return [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    }
    set c [dict get [corners] [corner_name]]
    set pdk $::env(PDK_ROOT)
    set lines [list ".include $pdk/asap7/models/ngspice/7nm_[string toupper [param process]].pm" \
        ".temp [param temp]" ".param vdd=[param vdd]"]
    dict for {k v} [dict get $c params] { lappend lines ".param $k=[param $k]" }
    if {![llength $only]} { set only [cells] }
    foreach cell $only { lappend lines ".include [file join $root blocks $cell.sp]" }
    return $lines
}

# ngspice start-up file outside signoff
proc fcpll::spiceinit {} {
    variable root
    if {[info exists ::env(SPICE_USERINIT_DIR)]} { return }
    set d [file join $root build spiceinit]
    file mkdir $d
    set f [open [file join $d .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    puts $f "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
    close $f
    set ::env(SPICE_USERINIT_DIR) $d
}

# End of an operating-point deck
# Put 1e-10 S on every node. The MOS capacitors on the ring's nodes and the bias block's gates
# leave the model's internal nodes (#di, #t) floating, and Newton met a singular matrix (the
# whole IP at ff_cold, the tuning chain at ss_hot, 0 C; failure note "loop: the whole IP had no
# operating point"). 1e-10 S (50 pA at 0.5 V) is five orders below the smallest bias current,
# and 1e-12 S left the whole IP with the MOS-unit bank at ff_cold without a point (rings on or
# off), where 1e-10 S solves it at once.
proc fcpll::op_end {} {
    return [list ".option rshunt=1e10" ".op" ".end"]
}

# Node voltages of an operating point
proc fcpll::op_nodes {log} {
    set text [fcpll::slurp $log]
    set out {}
    set in_table 0
    foreach line [split $text \n] {
        if {[regexp {^\s*Node\s+Voltage\s*$} $line]} { set in_table 1; continue }
        if {!$in_table} { continue }
        if {[regexp {^\s*Source\s+Current} $line]} { break }
        if {[regexp {^\s+([A-Za-z][^\s]*)\s+([-+0-9.eE]+)\s*$} $line -> node value]
            && ![regexp {#|branch} $node]} {
            lappend out "$node=$value"
        }
    }
    return $out
}

# Read a file
proc fcpll::slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Write a file
proc fcpll::write {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

# Run one deck
# Judge the log, because ngspice on ASAP7 can abort and still exit 0.
proc fcpll::ngspice {deck log} {
    return [ngspice_all [list $deck $log]]
}

# Run decks side by side
proc fcpll::ngspice_all {pairs} {
    set t0 [clock milliseconds]
    ngspice_wait [ngspice_start $pairs]
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}

# Start decks in the background
proc fcpll::ngspice_start {pairs} {
    spiceinit
    set pids {}
    foreach {deck log} $pairs { lappend pids [exec ngspice -b $deck < /dev/null >& $log &] }
    return [list $pids $pairs]
}

# Whether a process still runs
# Read /proc without a fork, because a `ps` every half second cost about 11 ms of CPU each, some
# 25 s over a loop bench.
proc fcpll::running {pid} {
    if {[catch {open /proc/$pid/stat} f]} { return 0 }
    set text [read $f]
    close $f
    return [expr {![regexp {\)\s+[ZX]\s} $text]}]
}

# Wait for runs, then judge their logs
proc fcpll::ngspice_wait {handle} {
    lassign $handle pids pairs
    foreach pid $pids {
        while {[running $pid]} { after 500 }
    }
    foreach {deck log} $pairs { check_log $deck $log }
}

# Run one deck with its CPU time
# Take user and system time from /usr/bin/time, because ngspice's "Total analysis time" is wall
# time and counts the other runs' share on a loaded machine. The log is not judged here.
proc fcpll::timed_spice {deck log} {
    fcpll::spiceinit
    set tf [file rootname $log].cpu
    file delete $tf
    catch {exec /usr/bin/time -f {%U %S} -o $tf ngspice -b $deck < /dev/null >& $log}
    if {![file exists $tf] || ![regexp -line {^([0-9.]+) ([0-9.]+)$} [fcpll::slurp $tf] -> u s]} {
        error "no CPU time for $deck"
    }
    return [expr {$u + $s}]
}

# Run one deck, return whether it is clean
proc fcpll::ngspice_ok {deck log} {
    spiceinit
    catch {exec ngspice -b $deck < /dev/null >& $log}
    return [expr {[log_problems $log] eq ""}]
}

# Stop the bench on a bad log
proc fcpll::check_log {deck log} {
    set bad [log_problems $log]
    if {$bad ne ""} {
        puts stderr "ngspice failed on $deck (see $log): $bad"
        exit 3
    }
}

# Problems in a log
proc fcpll::log_problems {log} {
    set text [fcpll::slurp $log]
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|interrupted due to error|no such command|undefined parameter|unable to open|too (few|many) parameters for subcircuit|could not find a valid modelname} $line]
            && ![regexp -nocase {^\s*error: measure|measure.*failed} $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad] || ![regexp {No\. of Data Rows|Total analysis time} $text]} {
        return "[join [lrange $bad 0 2] {; }] "
    }
    return ""
}
