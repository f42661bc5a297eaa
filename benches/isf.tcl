#!/usr/bin/env tclsh
# isf: the ring's impulse sensitivity and phase-noise estimate at one corner
#
#   FCPLL_CORNER=tt tclsh benches/isf.tcl [-band K] [-kicks N] ...
#
# Prints every figure of fcpll::isf_run as `name = value`.
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib isf.tcl]

set dir [fcpll::workdir isf]
if {[catch {fcpll::isf_run $dir {*}$argv} res]} {
    puts stderr "isf: $res"
    exit 3
}
puts "# Gamma from charge kicks in transient runs (schematic); L(1 MHz), the 1/f^3 corner and the FoM"
puts "# are estimates from these sensitivities and .noise device noise: ngspice devices are silent in transient."
puts "# L sums the eight ring nodes in power, each with p0's Gamma and short-circuit noise (alike nodes taken"
puts "# as uncorrelated), the top rail held for AC: the stages' own noise and the foot's. The heads' noise, one"
puts "# current shared by every stage, is frequency modulation (benches/headnoise.tcl) and is not in L here."
dict for {k v} $res { puts "$k = $v" }
