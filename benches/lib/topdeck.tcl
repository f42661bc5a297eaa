# Whole-IP deck

namespace eval fcpll {}

# Staircase through levels
proc fcpll::pwl_steps {levels dwell {edge 20e-12}} {
    if {[llength $dwell] == 1} { set dwell [lrepeat [llength $levels] $dwell] }
    set pts [list 0 [lindex $levels 0]]
    set t 0.0
    foreach v [lrange $levels 1 end] d [lrange $dwell 0 end-1] {
        set t [expr {$t + $d}]
        lappend pts [expr {$t - $edge}] [lindex $pts end] $t $v
    }
    return "PWL([join $pts { }])"
}

# Control pin stepped at t
proc fcpll::step_control {pin t from to idle} {
    if {$t eq {}} {
        set src "V$pin ${pin}_s 0 $idle"
    } else {
        set src "V$pin ${pin}_s 0 PWL(0 $from [expr {$t - 20e-12}] $from $t $to)"
    }
    return [list $src "R$pin ${pin}_s $pin 50"]
}

# Whole-IP deck from an options dict
proc fcpll::top_deck {dir o} {
    set band  [opt $o band 16]
    set n     [opt $o n 16]
    set tstop [opt $o tstop 5e-9]
    set tstep [opt $o tstep 0.5e-12]
    set out   [opt $o out [file join $dir top.txt]]
    set save  [opt $o save {v(ref) v(fb) v(ck0) v(vctrl) v(xtop.xlpf.nz) v(vreg) i(vdd)}]
    set fref  [opt $o fref 250e6]
    set tref  [expr {1.0 / $fref}]
    set m     [expr {$n / 2 - 6}]

    set L [list "* fcpll: the whole transistor IP, band $band, N = $n"]
    lappend L {*}[header $dir]
    lappend L ".include [file join $fcpll::root blocks fcpll.sp]"
    lappend L ".options method=trap reltol=[opt $o reltol 1e-4][expr {[opt $o klu 0] ? { klu} : {}}]"
    # Keep the grid's local decoupling at the supply pin. Without Cdec the pin is a node of
    # 1e-17 s and the time step stalls (failure note "loop: the operating point failed when the
    # detector was swapped in").
    lappend L "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}"
    lappend L "xtop ref en_reg en_ring en_loop preset rstb m1 m0 b4 b3 b2 b1 b0 trim2 trim1 trim0 ck0 ck90 ck180 ck270 fb inwin vc_lo vc_hi vctrl vreg vdd 0 fcpll"
    # reference through 50 ohm
    if {[dict exists $o tref1]} {
        set t1 [dict get $o tref1]
        lappend L "Vref refs 0 PULSE(0 {vdd} [expr {$t1 - 10e-12}] 20p 20p [expr {$tref / 2 - 20e-12}] $tref)"
    } else {
        lappend L "Vref refs 0 0"
    }
    lappend L "Rref refs ref 50"
    # controls, 0..VDD through 50 ohm
    set trim [opt $o trim 4]
    set ctl [dict create en_reg 1 en_loop 1 trim2 [expr {($trim >> 2) & 1}] trim1 [expr {($trim >> 1) & 1}] trim0 [expr {$trim & 1}] m1 [expr {($m >> 1) & 1}] m0 [expr {$m & 1}]]
    foreach b {4 3 2 1 0} { dict set ctl b$b [expr {($band >> $b) & 1}] }
    dict for {pin bit} $ctl {
        lappend L "V$pin ${pin}_s 0 [expr {$bit ? {{vdd}} : 0}]" "R$pin ${pin}_s $pin 50"
    }
    lappend L "Ven_ring en_ring_s 0 {vdd}" "Ren_ring en_ring_s en_ring 50"
    lappend L {*}[step_control rstb [opt $o rstb_t {}] 0 {{vdd}} 0]
    lappend L {*}[step_control preset [opt $o preset_t {}] {{vdd}} 0 0]
    # clock driver inputs
    foreach ck {ck0 ck90 ck180 ck270} {
        lappend L "Nld_n_$ck ld_$ck $ck 0 0 nmos_rvt nfin=16 l=20n" "Nld_p_$ck ld_$ck $ck vdd vdd pmos_rvt nfin=16 l=20n"
        lappend L "Cw_ld_$ck ld_$ck 0 {cwire*cfac}"
    }
    # vctrl forced or free
    set ics [opt $o ic {}]
    if {[dict exists $o vforce]} {
        lappend L "Vvc vcs 0 [pwl_steps [dict get $o vforce] [opt $o dwell 1.5e-9]]" "Rvc vcs vctrl 10"
        lappend ics "xtop.xlpf.nz=[lindex [dict get $o vforce] 0]"
    } elseif {[dict exists $o vic]} {
        lappend ics "vctrl=[dict get $o vic]" "xtop.xlpf.nz=[dict get $o vic]"
    }
    if {[dict exists $o vreg]} { lappend ics "vreg=[dict get $o vreg]" }
    # Start from `uic` with the nodes of fcpll::dc_start. The whole IP has no DC operating point,
    # because the dividers' dynamic nodes float while the clock is stopped.
    set ics [concat [opt $o dc {}] $ics]
    if {[llength $ics]} {
        set line ".ic"
        foreach e $ics { lassign [split $e =] node value; append line " v($node)=$value" }
        lappend L $line
    }
    lappend L ".tran $tstep $tstop 0 [opt $o tmax 1.5e-12] uic"
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    if {[dict exists $o stop_fb]} {
        lappend L "stop when time > [dict get $o stop_fb] when v(fb) > [expr {[param vdd] / 2}]"
    }
    lappend L "run" "rusage time"
    lappend L "wrdata $out $save" ".endc" ".end"
    return [join $L \n]
}

# Keep a log as dcstart_try<k>.log
proc fcpll::keep_log {log} {
    set k 1
    while {[file exists [file join [file dirname $log] dcstart_try$k.log]]} { incr k }
    file rename -force $log [file join [file dirname $log] dcstart_try$k.log]
}

# Try one operating point
# A deck whose text failed before in this folder returns 0 without a run, because the same deck
# fails the same way and a failed try can cost a minute or more.
proc fcpll::op_try {dir deck log} {
    variable op_failed
    set key [list $dir [slurp $deck]]
    if {[info exists op_failed] && $key in $op_failed} { return 0 }
    if {[ngspice_ok $deck $log]} { return 1 }
    lappend op_failed $key
    keep_log $log
    return 0
}

# Write one operating-point deck
proc fcpll::dc_start_deck {head deck band trim v ring_on nodeset} {
    set L $head
    set ctl [dict create ref 0 en_reg 1 en_ring $ring_on en_loop 1 preset 0 rstb 0 m1 0 m0 0 \
        trim2 [expr {($trim >> 2) & 1}] trim1 [expr {($trim >> 1) & 1}] trim0 [expr {$trim & 1}]]
    foreach b {4 3 2 1 0} { dict set ctl b$b [expr {($band >> $b) & 1}] }
    dict for {pin bit} $ctl { lappend L "V$pin $pin 0 [expr {$bit ? {{vdd}} : 0}]" }
    lappend L "Vvc vctrl 0 $v"
    if {[llength $nodeset]} { lappend L ".nodeset [join $nodeset]" }
    lappend L {*}[op_end]
    write $deck [join $L \n]
    return $deck
}

# Start of a whole-IP run
# The dividers, output buffers and detector are stood in for by resistors at their cleared or
# stopped levels, and the detector's nodes come from fcpll::pfd_cleared. With the detector in
# the whole deck the operating point failed at ff_cold (failure note "loop: the whole IP had no
# operating point"). The ring's nodes are then set in its enable clamp's pattern, so that it
# starts at once.
proc fcpll::dc_start {dir o} {
    set band [opt $o band 16]
    set trim [opt $o trim 4]
    set v    [opt $o v 0.35]
    set L [list "* fcpll: operating point for the start of a whole-IP run"]
    lappend L ".subckt div2 clk q qb vreg vss" "Rq q vss 1k" "Rqb qb vss 1k" ".ends div2"
    lappend L ".subckt divn clk m1 m0 rstb out vreg vdd vss" "Rout out vss 1k" ".ends divn"
    lappend L ".subckt outbuf in out vreg vdd vss" "Rout out vss 1k" ".ends outbuf"
    lappend L ".subckt pfd ref fb up upb dn dnb inwin en vdd vss" "Ru up vss 1k" "Rub upb vdd 1k" \
        "Rd dn vss 1k" "Rdb dnb vdd 1k" "Ri inwin vss 1k" ".ends pfd"
    lappend L {*}[header $dir]
    lappend L ".include [file join $fcpll::root blocks fcpll.sp]"
    lappend L "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1"
    lappend L "xtop ref en_reg en_ring en_loop preset rstb m1 m0 b4 b3 b2 b1 b0 trim2 trim1 trim0 ck0 ck90 ck180 ck270 fb inwin vc_lo vc_hi vctrl vreg vdd 0 fcpll"
    set head $L
    # Try the ring enabled, then from the neighbouring band's point as a .nodeset, then the ring
    # disabled. The first failed at ff_cold with all five bank bits on. Every failed try keeps
    # its log (dcstart_try<k>.log), so a bench that adds up its logs' times counts it.
    set deck [file join $dir dcstart.sp]
    set log [file join $dir dcstart.log]
    set ok [op_try $dir [dc_start_deck $head $deck $band $trim $v 1 {}] $log]
    if {!$ok} {
        set near [expr {$band > 0 ? $band - 1 : 1}]
        set ndeck [file join $dir dcstart_near.sp]
        set nlog [file join $dir dcstart_near.log]
        if {[op_try $dir [dc_start_deck $head $ndeck $near $trim $v 1 {}] $nlog]} {
            set ns {}
            foreach e [op_nodes $nlog] {
                lassign [split $e =] node value
                if {![regexp {^xtop\.xbank\.|^b[0-4]$} $node]} { lappend ns "v($node)=$value" }
            }
            keep_log $nlog
            set ok [op_try $dir [dc_start_deck $head $deck $band $trim $v 1 $ns] $log]
        }
    }
    if {!$ok && ![ngspice_ok [dc_start_deck $head $deck $band $trim $v 0 {}] $log]} {
        check_log $deck $log
    }
    set out {}
    set vreg 0.55
    foreach e [op_nodes [file join $dir dcstart.log]] {
        lassign [split $e =] node value
        if {[regexp {^xtop\.(xdiv2|xdivn|xob|xpfd|d2q|dmy)|^(fb|ck0|ck90|ck180|ck270|vdds|inwin)$} $node]} { continue }
        if {$node eq "vreg"} { set vreg $value }
        lappend out $e
    }
    if {[llength $out] < 50} { puts stderr "fcpll::dc_start: the operating point gave [llength $out] nodes"; exit 3 }
    lappend out {*}[pfd_cleared $dir xtop.]
    foreach {node level} {p0 0 p2 0 n1 0 n3 0 p1 1 p3 1 n0 1 n2 1} {
        set out [lsearch -all -inline -not -glob $out "xtop.$node=*"]
        lappend out "xtop.$node=[expr {$level ? $vreg : 0}]"
    }
    return $out
}

# Trim code nearest a target vref
# This stands in for the controller's trim calibration, which is not built yet.
proc fcpll::trim_for {dir {target 0.55}} {
    set L [list "* fcpll: vref for each trim code"]
    lappend L {*}[header $dir {bias ladder}]
    lappend L "Vdd vdd 0 {vdd}" "Ven en 0 {vdd}" "Vt2 trim2 0 0" "Vt1 trim1 0 0" "Vt0 trim0 0 0"
    lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias"
    lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
    lappend L "Nrcp ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n" "Nrot ibias_ota ibias_ota 0 0 nmos_rvt nfin=4 l=20n"
    lappend L ".control"
    for {set c 0} {$c < 8} {incr c} {
        foreach k {2 1 0} { lappend L "alter vt$k dc=[expr {(($c >> $k) & 1) ? [param vdd] : 0}]" }
        lappend L "op" "echo trimcode $c vref \$&v(vref)"
    }
    lappend L ".endc" ".end"
    set deck [file join $dir trim.sp]
    write $deck [join $L \n]
    ngspice $deck [file join $dir trim.log]
    set text [fcpll::slurp [file join $dir trim.log]]
    set best {}
    foreach {-> c v} [regexp -all -inline {trimcode (\d) vref ([-+0-9.eE]+)} $text] {
        if {$best eq "" || abs($v - $target) < $bestd} { set best $c; set bestd [expr {abs($v - $target)}]; set bestv $v }
    }
    if {$best eq ""} { puts stderr "fcpll::trim_for: no vref read"; exit 3 }
    return [list $best $bestv]
}

# Detector nodes when cleared
# Its flip-flops hold latches that clear does not define, so it has no unique operating point.
# A short transient from 0 V with en low, then high, settles it instead.
proc fcpll::pfd_cleared {dir prefix} {
    set L [list "* fcpll: the detector settled in its cleared state" {*}[header $dir pfd]]
    lappend L "Vdd vdd 0 {vdd}" "Vref ref 0 0" "Vfb fb 0 0" "Ven en 0 PWL(0 0 150p 0 170p {vdd})"
    lappend L "xpfd ref fb up upb dn dnb inwin en vdd 0 pfd"
    lappend L ".tran 1p 400p 0 1p uic" ".control" "set wr_vecnames" "set wr_singlescale" "run"
    lappend L "wrdata [file join $dir dcpfd.txt] all" ".endc" ".end"
    set deck [file join $dir dcpfd.sp]
    write $deck [join $L \n]
    ngspice $deck [file join $dir dcpfd.log]
    set f [open [file join $dir dcpfd.txt]]
    set names [gets $f]
    set last {}
    while {[gets $f line] >= 0} { if {[string trim $line] ne ""} { set last $line } }
    close $f
    set out {}
    foreach name $names value $last {
        if {[regexp {^v\((xpfd\.[^)#]+)\)$} $name -> node] || [regexp {^(xpfd\.[^#()]+)$} $name -> node]} {
            lappend out "$prefix$node=$value"
        }
    }
    return $out
}
