#!/usr/bin/env tclsh
# Bias bench
source [file join [file dirname [info script]] lib common.tcl]

set dir [fcpll::workdir bias]
set temps {0 25 50 75 100}

set L [list "* fcpll bias bench: vref over 0-100 C, trim code 4"]
if {[info exists ::env(SIGNOFF_HEADER)]} {
    lappend L {*}[fcpll::header $dir]
} else {
    lappend L {*}[fcpll::header $dir {bias ladder}]
}
lappend L "Vdd vdds 0 {vdd}" "Rvdd vdds vdd 0.1" "Ven en 0 {vdd}"
lappend L "Vt2 trim2 0 {vdd}" "Vt1 trim1 0 0" "Vt0 trim0 0 0"
lappend L "xbias iref ibias_cp ibias_ota en vdd 0 bias"
lappend L "xladder iref trim2 trim1 trim0 vref vpre vlo vhi 0 ladder"
# the pump's and the regulator's bias diodes, as in the top level
lappend L "Nrcp ibias_cp ibias_cp 0 0 nmos_rvt nfin=4 l=20n" "Nrot ibias_ota ibias_ota 0 0 nmos_rvt nfin=4 l=20n"
foreach net {iref vref vpre vlo vhi ibias_cp ibias_ota} { lappend L "Cw_$net $net 0 {cwire*cfac}" }
set body [list ".control"]
foreach t $temps { lappend body "option temp=$t" "op" "echo temp $t vref \$&v(vref) vpre \$&v(vpre)" }
lappend body "rusage time" ".endc" ".end"
set deck [file join $dir bias.sp]
set log [file join $dir bias.log]
# shunt 1e12 first; where an operating point fails (tt, 0 C: singular at the MOS caps' gates),
# again at 1e10 (100 pA a volt against the 1-10 uA legs: vref moves 9 uV at 25 C)
foreach rs {1e12 1e10} {
    fcpll::write $deck [join [list {*}$L ".option rshunt=$rs" {*}$body] \n]
    if {[fcpll::ngspice_ok $deck $log]} { break }
}
fcpll::check_log $deck $log
puts "op_rshunt_ohm = $rs"

set vref {}
foreach line [split [fcpll::slurp $log] \n] {
    if {[regexp {^temp (\S+) vref (\S+) vpre (\S+)} $line -> t v p]} {
        lappend vref $v
        puts [format "vref_v_%sC = %.5f" $t $v]
        puts [format "vpre_v_%sC = %.5f" $t $p]
    }
}
if {[llength $vref] != [llength $temps]} {
    puts stderr "bias bench: [llength $vref] of [llength $temps] temperatures read from $log"; exit 3
}
set lo [tcl::mathfunc::min {*}$vref]
set hi [tcl::mathfunc::max {*}$vref]
set mid [expr {($lo + $hi) / 2}]
# half the spread over the mean: "within +-x %"
puts [format "vref_drift_pct = %.4f" [expr {100.0 * ($hi - $lo) / 2 / $mid}]]
