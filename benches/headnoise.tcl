#!/usr/bin/env tclsh
# headnoise: the ring heads' current noise and the ring's gain from its top rail
#
#   FCPLL_CORNER=tt tclsh benches/headnoise.tcl
#
# The ring on its regulator's operating point at vctrl 0.35 V (vpre, the lock point the model
# takes), in the band nearest 4 GHz of three scanned codes. A current of +20 uA, -20 uA, then
# +20 uA into the running ring's top rail gives df/dI and the rail's mean; ringbias alone with vtop held there
# gives the heads' current noise (.noise) and each device's share.
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib isf.tcl]
source [file join [file dirname [info script]] lib headnoise.tcl]

set dir [fcpll::workdir headnoise]
foreach f [glob -nocomplain -directory $dir *.cpu] { file delete $f }
set vctrl 0.35
cd $fcpll::root

if {[catch {
    # regulator and bands
    set ops [dict create 16 [fcpll::isf_op $dir 16 $vctrl]]
    set vreg [dict get $ops 16 vreg]
    set scan {16 6 0}
    foreach b $scan { if {$b != 16} { dict set ops $b [fcpll::isf_op_or $dir $b $vctrl [dict get $ops 16]] } }
    set fs [fcpll::isf_freqs $dir $scan $vctrl $vreg $ops scan]
    set pick [exec python3 -m measure.modelbench bands --codes [join $scan ,] \
        --f [join [lmap b $scan { dict get $fs $b }] ,] --targets 4e9 2>@1]
    if {![regexp {band_0 = (\d+)} $pick -> band]} { error "no band: $pick" }
    if {![dict exists $ops $band]} { dict set ops $band [fcpll::isf_op_or $dir $band $vctrl [dict get $ops 16]] }

    # df/dI and the rail, then the heads' noise there
    set d [fcpll::dfdi_run $dir $band [dict get $ops $band] $vreg $vctrl]
    set h [fcpll::headnoise_run $dir $vreg $vctrl [dict get $d vtop_v]]
} err]} {
    puts stderr "headnoise: $err"
    exit 3
}
puts "# .noise of the ring's current sources (schematic, an estimate: BSIM-CMG's default flicker"
puts "# parameters); df/dI from a current step into the running ring's top rail (transient)"
puts "band = $band"
puts "vreg_v = $vreg"
puts "vctrl_v = $vctrl"
foreach k {vtop_v f_0 f_plus f_minus f_plus_first f_plus_last df_di_hz_per_a} { puts "$k = [dict get $d $k]" }
puts [dict get $h text]
puts "headnoise_cpu_min = [format %.3f [expr {[fcpll::cpu_seconds [list $dir]] / 60.0}]]"
