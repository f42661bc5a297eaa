# Ring head noise and df/dI

namespace eval fcpll {}

# ringbias netlist text
proc fcpll::ringbias_text {} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set text [slurp $::env(SIGNOFF_NETLIST)]
    } else {
        set text [slurp [file join $::fcpll::root blocks ring.sp]]
    }
    # Search as a string, because a Tcl regexp takes its greed from its first quantifier.
    set lower [string tolower $text]
    set a [string first ".subckt ringbias " $lower]
    set b [string first "\n.ends" $lower $a]
    if {$a < 0 || $b < 0} { error "no ringbias subcircuit in the netlist" }
    return [regsub -all {\n\+} [string range $text $a $b] { }]
}

# ringbias with a drain port a head
proc fcpll::ringbias_heads {} {
    set lines [split [ringbias_text] \n]
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
    if {[lsearch -exact [string tolower $ports] vtop] < 0} { error "ringbias has no port vtop: $ports" }
    set heads {}
    set body {}
    foreach l [lrange $lines 1 end] {
        if {[regexp -nocase {^\.ends} $l]} { continue }
        if {[regexp -nocase {^(N\S*)\s+vtop(\s.*)$} $l -> name rest]} {
            set k [llength $heads]
            lappend heads $name
            set l "$name hd$k$rest"
        }
        lappend body $l
    }
    if {[llength $heads] < 2} { error "ringbias: [llength $heads] device(s) drain into vtop, two heads expected" }
    set pins [lmap h $heads { string cat hd [lsearch $heads $h] }]
    set text [join [list ".subckt ringbias_heads $ports $pins" {*}$body ".ends ringbias_heads"] \n]
    return [list $text $heads $ports]
}

# Head noise deck
proc fcpll::headnoise_deck {dir vreg vctrl vtop} {
    lassign [ringbias_heads] cell heads ports
    set nets {}
    foreach p $ports {
        set p [string tolower $p]
        if {$p ni {vctrl vreg enr vtop vss}} { error "ringbias port $p: the head-noise deck has no net for it" }
        lappend nets [expr {$p eq "vss" ? 0 : $p}]
    }
    set L [list "* head noise: ringbias, vtop held at $vtop V" {*}[isf_header $dir] $cell]
    lappend L "Vreg vreg 0 $vreg" "Venr enr 0 $vreg" "Vc vctrl 0 $vctrl ac 1" "Vtop vtop 0 $vtop" \
        "Hsum sum 0 Vtop 1"
    set pins {}
    foreach h $heads {
        set k [llength $pins]
        lappend pins hd$k
        lappend L "Vh$k hd$k vtop 0" "Hh$k sh$k 0 Vh$k 1"
    }
    lappend L "xheads [join $nets { }] [join $pins { }] ringbias_heads"
    lappend L ".option rshunt=1e12 klu=0" ".control" "set wr_singlescale" "set wr_vecnames" "set filetype=ascii"
    lappend L "ac lin 1 1e6 1e6" "wrdata [file join $dir head_gm.txt] [join [lmap p $pins { string cat "i(V[string map {hd h} $p])" }] { }]"
    lappend L "noise v(sum) Vc dec 10 1e4 1e8 1" "setplot noise1" "write [file join $dir head_devices.raw]"
    set k 0
    foreach p $pins {
        lappend L "noise v(sh$k) Vc dec 10 1e4 1e8" "setplot noise[expr {2 * $k + 3}]" \
            "wrdata [file join $dir head_$k.txt] onoise_spectrum"
        incr k
    }
    lappend L "rusage time" ".endc" ".end"
    return [list [join $L \n] $heads]
}

# Run the head noise deck
proc fcpll::headnoise_run {dir vreg vctrl vtop} {
    lassign [headnoise_deck $dir $vreg $vctrl $vtop] text heads
    set deck [file join $dir headnoise.sp]
    set log [file join $dir headnoise.log]
    # try shunts of 1e-12, 1e-10, then 1e-9 S
    set k 0
    foreach rs {1e12 1e10 1e9} {
        write $deck [string map [list "rshunt=1e12" "rshunt=$rs"] $text]
        timed_spice $deck $log
        set bad [log_problems $log]
        if {$bad eq ""} { break }
        keep_run $log [file join $dir headnoise_try$k.log]
        incr k
    }
    if {$bad ne ""} { error "ngspice failed on $deck (see [file join $dir headnoise_try[expr {$k - 1}].log]): $bad" }
    if {[catch {exec python3 -m measure.headnoise $dir --heads [join $heads ,] 2>@1} out]} {
        error "measure.headnoise: $out"
    }
    set res [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set res $k $v }
    }
    dict set res text $out
    return $res
}

# Ring with current steps into its top rail
proc fcpll::dfdi_deck {dir tag band op vreg vctrl currents first dwell {tmax 2.5p}} {
    if {![regexp -nocase {\mvtop\M} [ring_text]]} { error "the ring has no top rail vtop" }
    set L [list "* ring gain from its top rail, band $band" {*}[isf_header $dir] {*}[isf_supply]]
    lappend L {*}[isf_ring "" $band $vreg $vctrl src 1] [isf_ic $op "" $vreg]
    set pts {0 0}
    set t $first
    set i0 0
    foreach i $currents {
        lappend pts [format %.6e $t] $i0 [format %.6e [expr {$t + 20e-12}]] $i
        set i0 $i
        set t [expr {$t + $dwell}]
    }
    lappend L "Istep 0 xring.vtop pwl([join $pts { }])"
    set tstop [format %.6e $t]
    lappend L ".options method=trap reltol=1e-3 rshunt=1e12 klu" ".tran 1.5p $tstop 0 $tmax uic"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "run" "rusage time" \
        "wrdata [file join $dir $tag.txt] v(p0)-v(n0) v(xring.vtop)" ".endc" ".end"
    return [join $L \n]
}

# Ring frequency per head current
# Average the two +step readings, so that the ring's slow drift after its start (a few MHz a
# nanosecond at tt) cancels to first order.
proc fcpll::dfdi_run {dir band op vreg vctrl {step 20e-6}} {
    set first 0.45e-9
    set settle 1.2e-9
    set dwell 2.4e-9
    set currents [list $step -$step $step]
    set name dfdi
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    write $deck [dfdi_deck $dir $name $band $op $vreg $vctrl $currents $first $dwell]
    timed_spice $deck $log
    if {[log_problems $log] ne ""} {
        puts "$name: the first try stopped short (${name}_first.log); the run is made again at 1.5 ps"
        keep_run $log [file join $dir ${name}_first.log]
        write $deck [dfdi_deck $dir $name $band $op $vreg $vctrl $currents $first $dwell 1.5p]
        timed_spice $deck $log
        set bad [log_problems $log]
        if {$bad ne ""} { error "ngspice failed on $deck (see $log): $bad" }
    }
    set w {}
    for {set k 0} {$k < [llength $currents]} {incr k} {
        lappend w "[expr {$first + $k * $dwell + $settle}]:[expr {$first + ($k + 1) * $dwell - 0.02e-9}]"
    }
    if {[catch {exec python3 -m measure.osc [file join $dir $name.txt] --node v(p0)-v(n0) --level 0 \
            --windows [join $w ,] --mean v(xring.vtop) 2>@1} out]} {
        error "measure.osc on $name: $out"
    }
    set m [dict create]
    foreach line [split $out \n] { if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set m $k $v } }
    foreach k {f_0 f_1 f_2 v_xring_vtop_0 v_xring_vtop_1 v_xring_vtop_2} {
        if {![dict exists $m $k]} { error "measure.osc on $name: no $k" }
    }
    set fp [expr {0.5 * ([dict get $m f_0] + [dict get $m f_2])}]
    set fm [dict get $m f_1]
    set vp [expr {0.5 * ([dict get $m v_xring_vtop_0] + [dict get $m v_xring_vtop_2])}]
    set dfdi [expr {($fp - $fm) / (2.0 * $step)}]
    if {!($dfdi > 0)} { error "dfdi: the ring does not speed up with current into vtop ($dfdi Hz/A)" }
    return [dict create f_0 [expr {0.5 * ($fp + $fm)}] f_plus $fp f_minus $fm df_di_hz_per_a $dfdi \
        vtop_v [expr {0.5 * ($vp + [dict get $m v_xring_vtop_1])}] step_a $step \
        f_plus_first [dict get $m f_0] f_plus_last [dict get $m f_2]]
}
