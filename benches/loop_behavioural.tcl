#!/usr/bin/env tclsh
# Behavioural loop bench
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib loopdeck.tcl]

set swap $argv
set dir [fcpll::workdir loop_behavioural/[join [concat all $swap] _]]
set deck [file join $dir loop.sp]
fcpll::write $deck [fcpll::loop_deck $dir [dict create swap $swap n 16 tstop 0.6e-6 vdd [fcpll::param vdd]]]
set wall [fcpll::ngspice $deck [file join $dir loop.log]]
cd $fcpll::root
puts [exec python3 -m measure.loop [file join $dir loop.txt] --n 16 --vdd [fcpll::param vdd] --prefix behavioural_]
puts "behavioural_wall_s = $wall"
