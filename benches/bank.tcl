#!/usr/bin/env tclsh
# Band bank bench
source [file join [file dirname [info script]] lib common.tcl]

set dir  [fcpll::workdir bank]
set root $fcpll::root
set nodes {p0 p1 p2 p3 n0 n1 n2 n3}
set phase {p0 0 p1 45 p2 90 p3 135 n0 180 n1 225 n2 270 n3 315}
set fac 4e9
foreach f [glob -nocomplain -directory $dir ac_*.txt] { file delete $f }

# CPU seconds of this process's finished children (fields 16 and 17 of /proc/self/stat)
proc child_cpu {} {
    set f [open /proc/self/stat]
    set s [read $f]
    close $f
    set s [string range $s [expr {[string last ")" $s] + 2}] end]
    return [expr {([lindex $s 13] + [lindex $s 14]) / double($::ticks)}]
}
set ticks [exec getconf CLK_TCK]
set cpu0 [child_cpu]

set H [fcpll::header $dir {bias ladder ldo ring bandbank lpf}]

# operating point of the chain, ring enabled, bits at code 0
set L [list "* fcpll bank bench: the chain's operating point" {*}$H]
lappend L "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1" "Cdec vdd 0 {10p*cfac}" "Ven en 0 {vdd}"
lappend L "Vt2 trim2 0 {vdd}" "Vt1 trim1 0 0" "Vt0 trim0 0 0"
lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias"
lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
lappend L "xldo vref vreg ibias_ota en vdd 0 ldo"
lappend L "Nrcp ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n   \$ the pump's bias diode, as in the top level"
lappend L "Vc vcs 0 0.35" "Rc vcs vctrl 100" "xlpf vctrl 0 lpf"
foreach b {4 3 2 1 0} { lappend L "Vb$b b$b 0 0" }
lappend L "xring vctrl vreg en p0 p1 p2 p3 n0 n1 n2 n3 0 ring"
lappend L "xbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg 0 bandbank"
foreach net [concat $nodes {vctrl vreg iref vref vpre vlo vhi ibias_cp ibias_ota b4 b3 b2 b1 b0}] {
    lappend L "Cw_$net $net 0 {cwire*cfac}"
}
lappend L {*}[fcpll::op_end]
set deck [file join $dir op.sp]
set log [file join $dir op.log]
fcpll::write $deck [join $L \n]
fcpll::ngspice $deck $log

# vreg and the node levels; a ring in its latched common-mode state (p and n apart) fails
set op [dict create]
foreach e [fcpll::op_nodes $log] {
    lassign [split $e =] node value
    dict set op $node $value
}
foreach n [concat vreg $nodes] {
    if {![dict exists $op $n]} { puts stderr "bank: the operating point has no $n"; exit 3 }
}
set vreg [dict get $op vreg]
foreach k {0 1 2 3} {
    set d [expr {[dict get $op p$k] - [dict get $op n$k]}]
    if {abs($d) > 0.02 || [dict get $op p$k] <= 0.05 || [dict get $op p$k] >= $vreg - 0.05} {
        puts stderr "bank: ring node pair $k at [dict get $op p$k] / [dict get $op n$k] V on vreg $vreg V: not at the swing's centre"
        exit 3
    }
}
puts stderr [format "bank: vreg %.4f V, ring nodes %.4f-%.4f V" $vreg \
    [tcl::mathfunc::min {*}[lmap n $nodes {dict get $op $n}]] [tcl::mathfunc::max {*}[lmap n $nodes {dict get $op $n}]]]

# the bank alone at 4 GHz, one AC run a code
set L [list "* fcpll bank bench: capacitance per code at [format %g $fac] Hz" {*}$H]
lappend L "Vdd vdd 0 {vdd}" "Vreg vreg 0 $vreg"
foreach b {4 3 2 1 0} { lappend L "Vb$b b$b 0 0" }
foreach n $nodes {
    lappend L "V$n $n 0 dc [dict get $op $n] ac 1 [dict get $phase $n]"
}
lappend L "xbank p0 p1 p2 p3 n0 n1 n2 n3 b4 b3 b2 b1 b0 vreg 0 bandbank"
foreach net [concat $nodes {b4 b3 b2 b1 b0}] { lappend L "Cw_$net $net 0 {cwire*cfac}" }
# each code's point is found by gmin stepping; without a shunt it landed once (ff_cold, code 23)
# on a point with 34 % more capacitance when vreg moved by 0.4 uV; 1e-10 S on every node is
# six orders below a unit's admittance at 4 GHz (the same shunt as the operating-point decks)
lappend L ".option rshunt=1e10"
lappend L ".control" "set wr_singlescale" "set wr_vecnames"
for {set code 0} {$code < 32} {incr code} {
    lappend L "op" "let vh = v(vdd)"
    foreach b {4 3 2 1 0} {
        lappend L "alter vb$b dc = [expr {(($code >> $b) & 1) ? {vh} : 0}]"
    }
    lappend L "ac lin 1 $fac $fac"
    lappend L "wrdata [file join $dir ac_$code.txt] [join [lmap n $nodes {string cat "i(v$n)"}]]"
}
lappend L "rusage time" ".endc" ".end"
set deck [file join $dir ac.sp]
set log [file join $dir ac.log]
fcpll::write $deck [join $L \n]
fcpll::ngspice $deck $log

set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
puts [exec $py [file join $root measure bank.py] $dir 2>@ stderr]
puts [format "cpu_core_min = %.2f" [expr {([child_cpu] - $cpu0) / 60.0}]]
